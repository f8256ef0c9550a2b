// Real-number model of the Haytick analog core for logic benches and the model sweep.
`timescale 1ns / 1ps

module haytick_model (
    input  logic run,
    input  logic rst_sw,
    input  logic chg_n,
    output logic clk,
    output logic trip
);

    localparam int RAMPS = 8;
    localparam int PHASES = 5;

    // PARAMETERS
    real csense_pf;
    real vdd_v     = 1.2;
    real u         = 1.0 / 3.0;
    real rd_ohm    = 215e3;
    real cp_f      = 0.25e-12;
    real fclk_hz   = 207e6;
    real t_first_s = 14e-9;
    real residue_v = 0.0;
    real spacing [PHASES];     // fractions of the mean period
    real slope   [RAMPS];      // V/s at the threshold
    real delay   [RAMPS];      // s

    // SENSOR NODE STATE
    real csense_v = 0.0;
    real charge_start_ns;
    real charge_from_v;
    int  charge_count = 0;     // bumped whenever a scheduled trip goes stale

    // Comparator delay on the eight ramps of signoff sim benches/blocks/comp.toml comp_ramps
    // --corner typ (1, 1.5, 2, 3, 4, 5, 7 and 10 pF).
    initial begin
        spacing = '{1.0, 1.0, 1.0, 1.0, 1.0};
        slope = '{1.49775e6, 1.05500e6, 0.81515e6, 0.56145e6,
                  0.42865e6, 0.34855e6, 0.25110e6, 0.17755e6};
        delay = '{12.0381e-9, 13.2382e-9, 14.2016e-9, 15.8169e-9,
                  17.2010e-9, 18.4680e-9, 20.7690e-9, 23.8900e-9};
    end

    // PARAMETER FILE
    // Icarus mishandles a case statement on a string, so the names are matched by if.
    function automatic void set_parameter(input string name, input real value);
        if (name == "vdd_v")
            vdd_v = value;
        else if (name == "u")
            u = value;
        else if (name == "rd_ohm")
            rd_ohm = value;
        else if (name == "cp_f")
            cp_f = value;
        else if (name == "fclk_hz")
            fclk_hz = value;
        else if (name == "t_first_s")
            t_first_s = value;
        else if (name == "residue_v")
            residue_v = value;
        else begin
            for (int i = 1; i <= PHASES; i++)
                if (name == $sformatf("spacing%0d", i)) begin
                    spacing[i - 1] = value;
                    return;
                end
            for (int i = 1; i <= RAMPS; i++) begin
                if (name == $sformatf("slope%0d", i)) begin
                    slope[i - 1] = value;
                    return;
                end
                if (name == $sformatf("delay%0d", i)) begin
                    delay[i - 1] = value;
                    return;
                end
            end
            $fatal(1, "haytick_model: unknown parameter %s", name);
        end
    endfunction

    task automatic read_parameters(input string path);
        int file;
        int fields;
        string line;
        string name;
        string rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "haytick_model: cannot read parameter file %s", path);
        while ($fgets(line, file)) begin
            name = "";
            fields = $sscanf(line, "%s %f%s", name, value, rest);
            if (name == "" || name[0] == "#")
                continue;
            if (fields != 2)
                $fatal(1, "haytick_model: bad line in %s: %s", path, line);
            set_parameter(name, value);
        end
        $fclose(file);
    endtask

    // Sort the comparator table by slope so that it interpolates in either order.
    function automatic void sort_table();
        real held;
        for (int i = 1; i < RAMPS; i++)
            for (int j = i; j > 0 && slope[j - 1] > slope[j]; j--) begin
                held = slope[j]; slope[j] = slope[j - 1]; slope[j - 1] = held;
                held = delay[j]; delay[j] = delay[j - 1]; delay[j - 1] = held;
            end
    endfunction

    function automatic void check_parameters();
        real sum = 0.0;
        for (int i = 0; i < PHASES; i++) begin
            if (spacing[i] <= 0.0)
                $fatal(1, "haytick_model: spacing%0d must be positive", i + 1);
            sum += spacing[i];
        end
        if (sum < 4.999 || sum > 5.001)
            $fatal(1, "haytick_model: the five spacings sum to %f, not 5", sum);
        for (int i = 1; i < RAMPS; i++)
            if (slope[i] <= slope[i - 1])
                $fatal(1, "haytick_model: two comparator slopes are equal");
        if (vdd_v <= 0.0 || u <= 0.0 || u >= 1.0 || rd_ohm <= 0.0 || cp_f < 0.0
                || fclk_hz <= 0.0 || t_first_s <= 0.0)
            $fatal(1, "haytick_model: parameter out of range");
        if (residue_v < 0.0 || residue_v >= (1.0 - u) * vdd_v)
            $fatal(1, "haytick_model: residue_v %g is not below the threshold", residue_v);
    endfunction

    initial begin
        string path;

        #0;
        if (!$value$plusargs("csense_pf=%f", csense_pf)) begin
            $error("haytick_model: +csense_pf=<pF> is required");
            $fatal(1);
        end
        if (csense_pf < 0.1 || csense_pf > 20.0) begin
            $error("haytick_model: +csense_pf=%g is outside 0.1 to 20", csense_pf);
            $fatal(1);
        end
        if ($value$plusargs("params=%s", path))
            read_parameters(path);
        sort_table();
        check_parameters();
        csense_v = residue_v;
    end

    // EQUATIONS
    function automatic real period_s();
        return 1.0 / fclk_hz;
    endfunction

    function automatic real tau_s();
        return rd_ohm * (csense_pf * 1e-12 + cp_f);
    endfunction

    // Time from the charge start to the threshold (1 - u) VDD, from a start level v0.
    function automatic real charge_time_s(input real v0);
        return tau_s() * $ln((vdd_v - v0) / (u * vdd_v));
    endfunction

    // The ramp at the threshold is u VDD / tau whatever the start level.
    function automatic real ramp_slope();
        return u * vdd_v / tau_s();
    endfunction

    // Linear in slope between table points, and along the end segments outside it.
    function automatic real comparator_delay_s(input real ramp);
        int i = 1;
        real fraction;
        real value;
        while (i < RAMPS - 1 && ramp > slope[i])
            i++;
        fraction = (ramp - slope[i - 1]) / (slope[i] - slope[i - 1]);
        value = delay[i - 1] + fraction * (delay[i] - delay[i - 1]);
        return value > 0.0 ? value : 0.0;
    endfunction

    function automatic real trip_time_s(input real v0);
        return charge_time_s(v0) + comparator_delay_s(ramp_slope());
    endfunction

    // SENSOR NODE
    // The node charges while the charge switch is on and the reset switch is off.
    wire charging = !chg_n && !rst_sw;

    function automatic real csense_now();
        if (rst_sw)
            return residue_v;
        if (charging)
            return vdd_v - (vdd_v - charge_from_v)
                * $exp(-($realtime - charge_start_ns) * 1e-9 / tau_s());
        return csense_v;
    endfunction

    always @(posedge rst_sw) begin
        charge_count++;
        csense_v = residue_v;
    end

    always @(negedge rst_sw)
        csense_v = residue_v;

    always @(posedge chg_n) begin
        csense_v = csense_now();
        charge_count++;
    end

    always @(posedge charging) begin
        charge_from_v = csense_v;
        charge_start_ns = $realtime;
        charge_count++;
        fork
            schedule_trip(charge_count, trip_time_s(charge_from_v) * 1e9);
        join_none
    end

    // COMPARATOR
    task automatic schedule_trip(input int count, input real wait_ns);
        #(wait_ns);
        if (count == charge_count && run && charging)
            trip = 1'b1;
    endtask

    initial trip = 1'b0;

    always @(negedge run or posedge rst_sw)
        trip = 1'b0;

    // CLOCK
    // Edges are placed at absolute times so that the 1 ps rounding of each delay
    // never accumulates over a 4095-cycle conversion. The clock is high for the
    // first half of each spacing, and a high phase under way when run falls is
    // finished, as the gate latch of outbuf does.
    int  run_falls = 0;
    real next_edge_ns;

    always @(negedge run)
        run_falls++;

    initial begin
        int falls;
        int phase;

        clk = 1'b0;
        forever begin
            wait (run === 1'b1);
            falls = run_falls;
            next_edge_ns = $realtime + t_first_s * 1e9;
            phase = 0;
            while (1) begin
                #(next_edge_ns - $realtime);
                if (falls != run_falls)
                    break;
                clk = 1'b1;
                #(next_edge_ns + 0.5e9 * spacing[phase] * period_s() - $realtime);
                clk = 1'b0;
                next_edge_ns += 1e9 * spacing[phase] * period_s();
                phase = (phase + 1) % PHASES;
            end
        end
    end

endmodule
