// Reset test of the conversion logic with every other input unknown.
`timescale 1ns / 1ps

module haytick_reset_tb;

    logic clk;
    logic rst_n;
    logic start;
    logic trip;
    wire  run;
    wire  rst_sw;
    wire  chg_n;
    wire  done;
    wire  [11:0] code;

    haytick_logic dut (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .run(run), .rst_sw(rst_sw), .chg_n(chg_n), .code(code), .done(done)
    );

    // OUTPUTS AND STATE
    // 16 output bits and 24 register bits beside the code
    localparam int BITS = 40;

    function automatic logic [BITS-1:0] observed();
        return {run, rst_sw, chg_n, done, code,
                dut.request, dut.acknowledge, dut.converted, dut.charging, dut.stopping,
                dut.reset_count, dut.trip_sync, dut.count};
    endfunction

    logic [BITS-1:0] unknown = '0;
    int samples = 0;

    task automatic sample(input string when);
        logic [BITS-1:0] now = observed();
        for (int i = 0; i < BITS; i++)
            if ($isunknown(now[i]))
                unknown[i] = 1'b1;
        samples++;
        $display("%s: outputs and registers %b", when, now);
    endtask

    // SEQUENCE
    initial begin
        clk = 1'bx;
        start = 1'bx;
        trip = 1'bx;
        rst_n = 1'b0;
        #1;
        sample("reset low, inputs unknown");

        repeat (3) begin
            #2 clk = 1'b1;
            #2 clk = 1'bx;
            #2 start = 1'b1;
            #2 start = 1'bx;
            #2 trip = 1'b1;
            #2 trip = 1'bx;
        end
        #1;
        sample("reset low, inputs toggled through unknown");

        clk = 1'b0;
        start = 1'b0;
        trip = 1'b0;
        #5;
        rst_n = 1'b1;
        #5;
        sample("reset released with inputs low");

        repeat (4) begin
            #2 clk = 1'b1;
            #2 clk = 1'b0;
        end
        sample("idle clock edges");

        $display("reset test: %0d bits at %0d times", BITS, samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset test finished");
        $finish;
    end

endmodule
