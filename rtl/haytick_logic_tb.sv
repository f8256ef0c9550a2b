// Self-checking testbench of the conversion logic around the analog core model.
`timescale 1ns / 1ps

module haytick_logic_tb;

    localparam int RESET_EDGES = 14;
    localparam int LATENCY = 2;          // synchroniser stages that count past the trip
    localparam int CODE_FULL = 4095;
    localparam real EDGE_MARGIN_NS = 0.002;
    localparam real DONE_LIMIT_NS = 40000.0;

    logic rst_n;
    logic start = 1'b0;
    logic trip_block = 1'b0;   // holds the comparator output low
    logic trip_force = 1'b0;   // injects a trip of the bench's own
    wire  clk;
    wire  trip_model;
    wire  trip;
    wire  run;
    wire  rst_sw;
    wire  chg_n;
    wire  done;
    wire  [11:0] code;

    assign trip = (trip_model & ~trip_block) | trip_force;

    haytick_logic dut (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .run(run), .rst_sw(rst_sw), .chg_n(chg_n), .code(code), .done(done)
    );

    haytick_model model (
        .run(run), .rst_sw(rst_sw), .chg_n(chg_n), .clk(clk), .trip(trip_model)
    );

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok)
            failures++;
        $display("%s %s: %s", ok ? "pass" : "FAIL", name, detail);
    endtask

    // MONITORS
    int  edges_in_run = 0;
    int  edges_at_charge = -1;
    int  code_at_charge = -1;
    int  charge_phases = 0;
    int  edges_while_idle = 0;
    int  switch_mismatches = 0;
    int  trips_while_idle = 0;
    int  code_changes_in_run = 0;
    int  code_late = 0;
    real code_change_ns = -1.0;
    real trip_rise_ns = -1.0;

    always @(posedge run)
        edges_in_run = 0;

    always @(posedge clk) begin
        if (run)
            edges_in_run++;
        else
            edges_while_idle++;
    end

    always @(negedge rst_sw) begin
        edges_at_charge = edges_in_run;
        code_at_charge = dut.count;
        charge_phases++;
    end

    always @(posedge trip_model)
        trip_rise_ns = $realtime;

    // The result lands on the edge that ends the charge phase, so the check waits a
    // picosecond. Done must then rise on a later edge.
    always @(code)
        #0.001 if (dut.charging && rst_n)
            code_changes_in_run++;

    always @(code)
        code_change_ns = $realtime;

    always @(posedge done)
        if ($realtime - code_change_ns < 1.0)
            code_late++;

    always @(run or chg_n)
        #0.001 if (chg_n !== ~run)
            switch_mismatches++;

    always @(posedge trip_model)
        if (!run)
            trips_while_idle++;

    // PREDICTION
    // Count the clock edges after the charge edge that come before the trip,
    // from the model's own parameters. near_edge flags a trip within 2 ps of an
    // edge, where the 1 ps rounding of event times can move the count by one.
    task automatic predict(output int expected, output bit near_edge);
        real period_ns = 1e9 / model.fclk_hz;
        real tau_s = model.rd_ohm * (model.csense_pf * 1e-12 + model.cp_f);
        real charge_s = tau_s * $ln((model.vdd_v - model.residue_v) / (model.u * model.vdd_v));
        real trip_ns = 1e9 * (charge_s + model.comparator_delay_s(model.u * model.vdd_v / tau_s));
        real edge_ns = 0.0;
        int  phase = (RESET_EDGES - 1) % 5;
        int  edges = 0;

        near_edge = 1'b0;
        while (edges < CODE_FULL) begin
            edge_ns += model.spacing[phase] * period_ns;
            phase = (phase + 1) % 5;
            if (edge_ns > trip_ns - EDGE_MARGIN_NS && edge_ns < trip_ns + EDGE_MARGIN_NS)
                near_edge = 1'b1;
            if (edge_ns >= trip_ns)
                break;
            edges++;
        end
        expected = edges + LATENCY > CODE_FULL ? CODE_FULL : edges + LATENCY;
    endtask

    // STIMULUS
    task automatic pulse_start();
        start = 1'b1;
        #5;
        start = 1'b0;
    endtask

    task automatic wait_done(output bit finished);
        real begun = $realtime;
        while (!done && $realtime - begun < DONE_LIMIT_NS)
            #1;
        finished = done;
    endtask

    task automatic convert(input real csense_pf, output bit finished);
        model.csense_pf = csense_pf;
        pulse_start();
        wait_done(finished);
        #20;
    endtask

    task automatic check_code(input string name, input bit finished);
        bit near;
        int expected;
        bit ok;

        string margin = "";
        string ending = "";

        predict(expected, near);
        ok = finished && (near ? (code >= expected - 1 && code <= expected + 1) : code == expected);
        if (near)
            margin = " (+-1, trip at an edge)";
        if (!finished)
            ending = ", no done";
        check(name, ok, $sformatf("code %0d, expected %0d%s%s", code, expected, margin, ending));
    endtask

    task automatic check_idle(input string when);
        check({"run low ", when}, run === 1'b0, $sformatf("run %b", run));
        check({"rst_sw high ", when}, rst_sw === 1'b1, $sformatf("rst_sw %b", rst_sw));
        check({"chg_n high ", when}, chg_n === 1'b1, $sformatf("chg_n %b", chg_n));
        check({"done low ", when}, done === 1'b0, $sformatf("done %b", done));
        check({"code zero ", when}, code === 12'd0, $sformatf("code %0d", code));
    endtask

    // SEQUENCE
    initial begin
        bit finished;
        bit first_done;
        int held;
        int first_code;

        // Power-up reset
        #1;
        rst_n = 1'b0;
        #10;
        check_idle("at power-up reset");
        rst_n = 1'b1;
        #10;

        // Codes at four capacitances
        convert(1.0, finished);
        check_code("code at 1 pF", finished);
        convert(2.0, finished);
        check_code("code at 2 pF", finished);
        check("reset phase of 14 edges", edges_at_charge == RESET_EDGES,
            $sformatf("rst_sw fell at edge %0d", edges_at_charge));
        check("done set and run low after a conversion", done === 1'b1 && run === 1'b0,
            $sformatf("done %b, run %b", done, run));
        held = code;
        edges_while_idle = 0;
        #500;
        check("code and done held while idle", code == held && done === 1'b1,
            $sformatf("code %0d then %0d, done %b", held, code, done));
        check("clock stopped while idle", edges_while_idle == 0 && clk === 1'b0,
            $sformatf("%0d edges, clk %b", edges_while_idle, clk));
        convert(5.0, finished);
        check_code("code at 5 pF", finished);
        convert(10.0, finished);
        check_code("code at 10 pF", finished);

        // Uneven clock edges and a reset residue
        model.spacing = '{1.3, 0.7, 1.1, 0.9, 1.0};
        model.residue_v = 0.02;
        convert(2.0, finished);
        check_code("code at 2 pF with uneven edges and residue", finished);
        model.spacing = '{1.0, 1.0, 1.0, 1.0, 1.0};
        model.residue_v = 0.0;

        // Saturation
        trip_block = 1'b1;
        convert(2.0, finished);
        check("saturates at 4095 with no trip", finished && code == CODE_FULL,
            $sformatf("code %0d, done %b", code, finished));
        check("done and run low at saturation", done === 1'b1 && run === 1'b0,
            $sformatf("done %b, run %b", done, run));
        trip_block = 1'b0;
        convert(200.0, finished);
        check("saturates at 4095 at 200 pF", finished && code == CODE_FULL,
            $sformatf("code %0d, done %b", code, finished));

        // Start edges during a conversion
        model.csense_pf = 2.0;
        charge_phases = 0;
        pulse_start();
        #60;
        pulse_start();
        wait (rst_sw === 1'b0);
        #200;
        pulse_start();
        wait_done(finished);
        #20;
        check_code("start edges during a conversion ignored", finished);
        check("one charge phase despite start edges", charge_phases == 1,
            $sformatf("%0d charge phases", charge_phases));

        // Reset in the middle of a conversion
        pulse_start();
        wait (rst_sw === 1'b0);
        #200;
        rst_n = 1'b0;
        #1;
        check_idle("during reset");
        #20;
        rst_n = 1'b1;
        #100;
        check_idle("after reset");
        convert(2.0, finished);
        check_code("conversion after a reset", finished);

        // Chatter once the first trip is sampled
        model.csense_pf = 2.0;
        pulse_start();
        wait (trip_model === 1'b1);
        @(posedge clk);
        #0.3;
        repeat (6) begin
            trip_block = 1'b1;
            #1.3;
            trip_block = 1'b0;
            #0.9;
        end
        trip_block = 1'b0;
        wait_done(finished);
        #20;
        check_code("trip chatter after the first trip", finished);

        // Trips outside the charge phase
        model.csense_pf = 2.0;
        pulse_start();
        @(posedge clk);
        repeat (3) @(posedge clk);
        #0.5;
        trip_force = 1'b1;
        repeat (8) @(posedge clk);
        #0.5;
        trip_force = 1'b0;
        wait_done(finished);
        #20;
        check_code("trip during the reset phase ignored", finished);
        held = code;
        repeat (3) begin
            trip_force = 1'b1;
            #30;
            trip_force = 1'b0;
            #30;
        end
        check("trips while idle ignored", run === 1'b0 && done === 1'b1 && code == held,
            $sformatf("run %b, done %b, code %0d then %0d", run, done, held, code));

        // Back to back
        convert(2.0, finished);
        first_done = finished;
        first_code = code;
        start = 1'b1;
        #0.01;
        check("done cleared by the next start", done === 1'b0 && run === 1'b1,
            $sformatf("done %b, run %b", done, run));
        #5;
        start = 1'b0;
        wait_done(finished);
        #20;
        check("back-to-back conversions give one code", first_done && finished && code == first_code,
            $sformatf("codes %0d and %0d", first_code, code));
        check("counter cleared in the reset phase", code_at_charge == 0,
            $sformatf("count %0d when the charge began", code_at_charge));
        check("code pins still in the charge phase", code_changes_in_run == 0,
            $sformatf("%0d changes", code_changes_in_run));
        check("code loaded a clock before done rises", code_late == 0,
            $sformatf("%0d conversions with done less than 1 ns after a code change", code_late));

        // Whole-run monitors
        check("charge switch on exactly while run is high", switch_mismatches == 0,
            $sformatf("%0d mismatches", switch_mismatches));
        check("comparator low while run is low", trips_while_idle == 0,
            $sformatf("%0d trips while idle", trips_while_idle));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("logic bench finished");
        $finish;
    end

endmodule
