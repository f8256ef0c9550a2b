// Sweep of the logic and the real-number model over the sensor capacitance.
`timescale 1ns / 1ps

module haytick_model_sweep_tb;

    logic        clk;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        trip;
    logic        run;
    logic        rst_sw;
    logic        chg_n;
    logic [11:0] code;
    logic        done;

    haytick_logic logic_core (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .run(run), .rst_sw(rst_sw), .chg_n(chg_n), .code(code), .done(done)
    );

    haytick_model analog_core (
        .run(run), .rst_sw(rst_sw), .chg_n(chg_n), .clk(clk), .trip(trip)
    );

    real from_pf = 1.0;
    real to_pf = 10.0;
    real resolution_ff = 0.01;
    int  conversions = 0;

    // ONE CONVERSION
    // The model reads csense_pf whenever it times a charge, so the sweep sets it between
    // conversions in place of a new run per capacitance.
    task automatic convert(input real cap_pf, output int result, output real time_ns);
        real began;
        analog_core.csense_pf = cap_pf;
        #20;
        start = 1'b1;
        began = $realtime;
        #1 start = 1'b0;
        wait (done === 1'b1);
        time_ns = $realtime - began;
        if ($isunknown(code))
            $fatal(1, "sweep: unknown code at %f pF", cap_pf);
        result = code;
        conversions++;
    endtask

    // SMALLEST CAPACITANCE WITH A CODE OF AT LEAST target
    task automatic transition(input int target, input real low_pf, input real step_pf, output real cap_pf);
        real high_pf;
        real middle_pf;
        real ignored;
        int  result;

        high_pf = low_pf + step_pf;
        convert(high_pf, result, ignored);
        while (result < target) begin
            low_pf = high_pf;
            step_pf = 2.0 * step_pf;
            high_pf = low_pf + step_pf;
            convert(high_pf, result, ignored);
        end
        while (high_pf - low_pf > resolution_ff * 1e-3) begin
            middle_pf = 0.5 * (low_pf + high_pf);
            convert(middle_pf, result, ignored);
            if (result >= target)
                high_pf = middle_pf;
            else
                low_pf = middle_pf;
        end
        cap_pf = 0.5 * (low_pf + high_pf);
    endtask

    initial begin
        int  code_low;
        int  code_high;
        int  code_2p;
        int  result;
        real time_ns;
        real edge_pf;
        real last_pf;
        real step_pf;

        void'($value$plusargs("from_pf=%f", from_pf));
        void'($value$plusargs("to_pf=%f", to_pf));
        void'($value$plusargs("resolution_ff=%f", resolution_ff));
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;

        // END POINTS
        convert(from_pf, code_low, time_ns);
        $display("sweep code_from %0d", code_low);
        convert(to_pf, code_high, time_ns);
        $display("sweep code_to %0d", code_high);
        $display("sweep tconv_to_ns %.4f", time_ns);
        convert(2.0, code_2p, time_ns);
        $display("sweep code_2p %0d", code_2p);
        $display("sweep tconv_2p_ns %.4f", time_ns);
        if (code_high <= code_low + 2)
            $fatal(1, "sweep: codes %0d to %0d leave no transitions", code_low, code_high);

        // TRANSITIONS
        // Each search starts from the previous transition and one mean code width above it.
        step_pf = (to_pf - from_pf) / (code_high - code_low);
        last_pf = from_pf;
        for (int target = code_low + 1; target <= code_high; target++) begin
            transition(target, last_pf, step_pf, edge_pf);
            $display("sweep transition %0d %.7f", target, edge_pf);
            last_pf = edge_pf - resolution_ff * 1e-3;
        end
        $display("sweep conversions %0d", conversions);
        $display("sweep done");
        $finish(0);
    end

endmodule
