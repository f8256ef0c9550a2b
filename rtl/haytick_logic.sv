// Conversion control and 12-bit saturating counter of the Haytick converter.
`timescale 1ns / 1ps

module haytick_logic (
    input  logic        clk,       // ring VCO through outbuf, runs only while run is high
    input  logic        rst_n,
    input  logic        start,
    input  logic        trip,      // comparator, asynchronous
    output logic        run,
    output logic        rst_sw,
    output logic        chg_n,
    output logic [11:0] code,
    output logic        done
);

    localparam logic [4:0]  RESET_LAST = 5'd13;
    localparam logic [11:0] CODE_FULL  = 12'hfff;

    logic request;     // toggles on an accepted start edge
    logic acknowledge; // follows request when a conversion ends
    logic converted;
    logic charging;
    logic stopping;
    logic [4:0] reset_count;
    logic [1:0] trip_sync;
    logic [11:0] count;

    // START HANDSHAKE
    // The start edge is the clock of the request flop. The ring is stopped
    // whenever request equals acknowledge, so acknowledge is stable here and
    // an edge during a conversion leaves request alone.
    always_ff @(posedge start or negedge rst_n)
        if (!rst_n)
            request <= 1'b0;
        else if (request == acknowledge)
            request <= ~request;

    assign run = request ^ acknowledge;

    // SEQUENCE
    // Everything but the code and the handshake is cleared while run is low,
    // so every conversion starts from the reset phase.
    logic sequence_clear_n;
    assign sequence_clear_n = rst_n & run;

    always_ff @(posedge clk or negedge sequence_clear_n)
        if (!sequence_clear_n) begin
            reset_count <= '0;
            charging    <= 1'b0;
            stopping    <= 1'b0;
            trip_sync   <= '0;
        end else begin
            trip_sync <= {trip_sync[0], trip & charging};
            if (!charging && !stopping) begin
                reset_count <= reset_count + 5'd1;
                if (reset_count == RESET_LAST)
                    charging <= 1'b1;
            end else if (charging && (trip_sync[1] || count == CODE_FULL)) begin
                charging <= 1'b0;
                stopping <= 1'b1;
            end
        end

    // HANDSHAKE RETURN
    // One cycle after the counter froze, acknowledge catches up and run falls.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            acknowledge <= 1'b0;
            converted   <= 1'b0;
        end else if (stopping && run) begin
            acknowledge <= request;
            converted   <= 1'b1;
        end

    assign done = converted & ~run;

    // COUNTER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (run && !charging && !stopping)
            count <= '0;
        else if (charging && !trip_sync[1] && count != CODE_FULL)
            count <= count + 12'd1;

    // OUTPUT REGISTER
    // The code pins hold the last result and change once, on the edge that ends the
    // charge phase, one clock before done rises, so a user who samples on done sees a
    // settled code. Driven from the counter, they toggled at the clock rate through the
    // whole measurement. The count no longer moves on that edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else if (charging && (trip_sync[1] || count == CODE_FULL))
            code <= count;

    // SWITCHES
    // The charge switch is on for the whole run, and the reset switch alone starts
    // the charge. Switched together, the step on R_d coupled into the bias through
    // the common-centroid array and moved the bias current 1.3% at the charge start.
    assign rst_sw = ~charging;
    assign chg_n  = ~run;

endmodule
