// tafslope control logic testbench

`timescale 1ns/1ps

module tafslope_logic_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real FIRST_EDGE_NS = PERIOD_NS / 2.0;
    localparam real NEAR_EDGE_NS = 0.05;
    localparam int  TIMEOUT = 100;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd    = 1'b0;
    real        iph   = 0.0;
    logic [7:0] code;
    logic       done;

    integer edges = 0;
    integer failures = 0;
    integer reset_unknowns = 0;
    integer cycles_max = 0;

    tafslope_model model (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .pd    (pd),
        .iph   (iph),
        .code  (code),
        .done  (done)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;
    always @(posedge clk) edges++;

    integer done_count = 0;
    integer sample_count = 0;
    always @(posedge done) done_count++;
    always @(posedge model.samp) sample_count++;

    // Trip times of the conversion under way, MSB trip first
    real t_msb_edge;
    real trip_times [0:7];
    integer trips = 0;

    always @(negedge model.samp) begin
        t_msb_edge = $realtime;
        trips = 0;
    end

    always @(posedge model.trip) begin
        if (trips < 8) trip_times[trips] = $realtime;
        trips++;
    end

    // Stop a bench that hangs
    initial begin
        #(5.0e6);
        $fatal(1, "logic: the bench ran past 5 ms");
    end

    task automatic check(input string name, input bit passed);
        if (passed) begin
            $display("ok: %s", name);
        end else begin
            $display("FAIL: %s", name);
            failures++;
        end
    endtask

    // Code equation with equal delays and no copy error or noise. The MSB ramp starts D
    // after its edge, or trips there if the comparator already reads tripped. The residue
    // stages add 21 (D - 3 td) in all, and their offset terms sum to -63 offset times C/Iref.
    function automatic real equation(input real x);
        real period, reset, delay, offset_time, msb_time;
        period = PERIOD_NS * 1.0e-9;
        reset  = model.d_reset;
        delay  = model.delay_0;
        offset_time = model.offset_v * model.c2 / model.iref;
        msb_time = model.cap_ratio * (model.copy_gain * x + model.pedestal_lsb / 64.0) * period + offset_time;
        msb_time = msb_time > 0.0 ? reset + msb_time + delay : reset;
        return (64.0 * msb_time + 21.0 * reset - 63.0 * delay - 63.0 * offset_time) / period - 1.0 - model.ctrl.K;
    endfunction

    // The residue leaves between 0 and 1 LSB above the equation; the gain error adds a little
    task automatic check_code(input string name, input real x, input int result);
        real value;
        int  low, high;
        value = equation(x);
        low  = $rtoi($floor(value - 0.25)) + 1;
        high = $rtoi($floor(value + 1.25));
        if (low < 0) low = 0;
        if (low > 255) low = 255;
        if (high < 0) high = 0;
        if (high > 255) high = 255;
        if (result >= low && result <= high) begin
            $display("ok: %s, x = %.4f Iref codes %0d (%0d to %0d)", name, x, result, low, high);
        end else begin
            $display("FAIL: %s, x = %.4f Iref codes %0d, expected %0d to %0d", name, x, result, low, high);
            failures++;
        end
    endtask

    task automatic wait_done(output bit finished);
        finished = 1'b0;
        fork : waiting
            begin
                @(posedge done);
                finished = 1'b1;
                disable waiting;
            end
            begin
                repeat (TIMEOUT) @(posedge clk);
                disable waiting;
            end
        join
    endtask

    // One conversion, START high for one clock; cycles run from the first edge that sees START to DONE
    task automatic convert(input real x, output int result, output int cycles);
        bit finished;
        int first_edge;
        iph = x * model.iref;
        @(negedge clk);
        start = 1'b1;
        first_edge = edges;
        @(negedge clk);
        start = 1'b0;
        wait_done(finished);
        cycles = edges - first_edge;
        result = finished ? int'(code) : -1;
        if (!finished) $display("FAIL: no DONE within %0d cycles at x = %.4f Iref", TIMEOUT, x);
        if (!finished) failures++;
        else if (cycles > cycles_max) cycles_max = cycles;
    endtask

    task automatic count_unknowns(input string when);
        logic [12:0] outputs;
        outputs = {model.init, model.samp, model.msb, model.arm, model.clrb, code};
        for (int bit_index = 0; bit_index < 13; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                $display("FAIL: output bit %0d unknown %s", bit_index, when);
                reset_unknowns++;
            end
        end
        if ($isunknown(done)) begin
            $display("FAIL: done unknown %s", when);
            reset_unknowns++;
        end
    endtask

    // Place the MSB trip a little before or after the clock edge that ends its second cycle
    function automatic real x_for_msb_trip(input real after_edge_ns);
        real trip_s, period;
        period = PERIOD_NS * 1.0e-9;
        trip_s = 2.0 * period + after_edge_ns * 1.0e-9;
        return ((trip_s - model.d_reset - model.delay_0) / (model.cap_ratio * period)
                - model.pedestal_lsb / 64.0) / model.copy_gain;
    endfunction

    // Place trip b of stage 1 a little before or after the third edge of its count. The
    // stage lasts gain_12 (r + T - D) + D + td (2 + C1/C2), r being the MSB residue.
    function automatic real x_for_stage_trip(input real after_edge_ns);
        real stage_s, residue_s, period;
        period = PERIOD_NS * 1.0e-9;
        stage_s = 3.0 * period + after_edge_ns * 1.0e-9;
        residue_s = (stage_s - model.d_reset - model.delay_0 * (2.0 + 1.0 / model.cap_ratio)) / model.gain_12
                  - period + model.d_reset;
        return x_for_msb_trip((period - residue_s) * 1.0e9);
    endfunction

    // Distance of a time from the nearest rising clock edge, negative before it
    function automatic real from_edge(input real time_ns);
        real phase;
        phase = time_ns - FIRST_EDGE_NS;
        phase = phase - PERIOD_NS * $floor(phase / PERIOD_NS + 0.5);
        return phase;
    endfunction

    initial begin
        int  result, cycles, first, second, dones, samples, first_edge;
        real x, levels [4];
        bit  finished, quiet;

        // Parameters that the code equation assumes
        #1;
        quiet = model.noise_v == 0.0
             && model.delay_0p1 == model.delay_0 && model.delay_0p3 == model.delay_0
             && model.delay_0p75 == model.delay_0
             && model.copy_error_0 == 0.0 && model.copy_error_1 == 0.0 && model.copy_error_2 == 0.0
             && model.copy_error_3 == 0.0 && model.copy_error_4 == 0.0;
        if (!quiet) $fatal(1, "logic: the code equation needs no noise or copy error and equal delays");

        // Reset, asserted between clock edges
        $display("logic: reset");
        #(FIRST_EDGE_NS / 2.0);
        rst_n = 1'b0;
        #1;
        count_unknowns("in reset, before a clock edge");
        repeat (2) begin
            @(negedge clk);
            count_unknowns("in reset");
        end
        check("reset values", model.init === 1'b1 && model.samp === 1'b0 && model.msb === 1'b0
              && model.arm === 1'b0 && model.clrb === 1'b0 && code === 8'd0 && done === 1'b0);
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            count_unknowns("after reset");
        end

        // Dark input
        $display("logic: dark input");
        convert(0.0, result, cycles);
        check_code("dark", 0.0, result);

        // Back-to-back conversions
        $display("logic: back-to-back conversions");
        for (int index = 0; index < 8; index++) begin
            x = 0.25 + 0.5 * index;
            convert(x, result, cycles);
            check_code("back to back", x, result);
        end

        // Above full scale: the clamp, then the MSB time-out
        $display("logic: overrange");
        convert(4.8, result, cycles);
        check_code("4.8 Iref, clamped", 4.8, result);
        check("4.8 Iref codes 255", result == 255);
        convert(6.0, result, cycles);
        check("6 Iref times out with 255", result == 255);
        check("6 Iref within 60 cycles", cycles <= 60);
        convert(1.5, result, cycles);
        check_code("after overrange", 1.5, result);

        // Comparator already tripped when the MSB ramp is enabled, then an offset it can cross
        $display("logic: comparator offsets");
        model.offset_v = -0.06;
        convert(0.0, result, cycles);
        check("tripped comparator ends the MSB ramp at its enable",
              trip_times[0] - t_msb_edge < model.d_reset * 1.0e9 + 0.01);
        check_code("tripped comparator", 0.0, result);
        model.offset_v = 0.02;
        convert(0.0, result, cycles);
        check_code("positive offset", 0.0, result);
        model.offset_v = 0.0;

        // MSB trip either side of the synchroniser's sampling edge
        $display("logic: MSB trip at a sampling edge");
        x = x_for_msb_trip(-NEAR_EDGE_NS);
        convert(x, first, cycles);
        check("MSB trip just before the edge", from_edge(trip_times[0]) < 0.0 && from_edge(trip_times[0]) > -1.0);
        check_code("MSB trip before the edge", x, first);
        x = x_for_msb_trip(NEAR_EDGE_NS);
        convert(x, second, cycles);
        check("MSB trip just after the edge", from_edge(trip_times[0]) > 0.0 && from_edge(trip_times[0]) < 1.0);
        check_code("MSB trip after the edge", x, second);
        check("MSB codes either side within 1", first - second <= 1 && second - first <= 1);

        // Stage trip b either side of the synchroniser's sampling edge
        $display("logic: stage trip at a sampling edge");
        x = x_for_stage_trip(-NEAR_EDGE_NS);
        convert(x, first, cycles);
        check("stage trip just before the edge", from_edge(trip_times[1]) < 0.0 && from_edge(trip_times[1]) > -1.0);
        check_code("stage trip before the edge", x, first);
        x = x_for_stage_trip(NEAR_EDGE_NS);
        convert(x, second, cycles);
        check("stage trip just after the edge", from_edge(trip_times[1]) > 0.0 && from_edge(trip_times[1]) < 1.0);
        check_code("stage trip after the edge", x, second);
        check("stage codes either side within 1", first - second <= 1 && second - first <= 1);

        // START held high: each DONE starts the next conversion, with a new input
        $display("logic: START held high");
        levels = '{1.0, 3.0, 0.5, 2.0};
        iph = levels[0] * model.iref;
        @(negedge clk);
        start = 1'b1;
        first_edge = edges;
        for (int index = 0; index < 4; index++) begin
            wait_done(finished);
            check($sformatf("START held, conversion %0d finishes", index + 1), finished);
            if (!finished) break;
            cycles = edges - first_edge;
            first_edge = edges;
            if (cycles > cycles_max) cycles_max = cycles;
            check_code("START held", levels[index], code);
            if (index < 3) iph = levels[index + 1] * model.iref;
        end

        // START falls; a conversion already synchronised may finish, then the logic idles
        start = 1'b0;
        dones = done_count;
        wait_done(finished);
        if (finished) check_code("START held, last conversion", levels[3], code);
        check("START held, at most one conversion after START falls", done_count - dones <= 1);
        samples = sample_count;
        repeat (10) @(negedge clk);
        check("idle after START falls", sample_count == samples && model.init === 1'b1);

        // START pulsed during a conversion is ignored
        $display("logic: START during a conversion");
        dones = done_count;
        samples = sample_count;
        iph = 2.0 * model.iref;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (15) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_done(finished);
        check_code("START during a conversion", 2.0, finished ? int'(code) : -1);
        repeat (TIMEOUT) @(negedge clk);
        check("START during a conversion starts no second one",
              done_count - dones == 1 && sample_count - samples == 1);

        // PD inside a conversion aborts it
        $display("logic: PD inside a conversion");
        dones = done_count;
        iph = 2.5 * model.iref;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (12) @(negedge clk);
        pd = 1'b1;
        repeat (3) @(negedge clk);
        check("PD holds the analog state", model.init === 1'b1 && model.samp === 1'b0
              && model.arm === 1'b0 && model.msb === 1'b0 && model.trip === 1'b0);
        @(negedge clk);
        pd = 1'b0;
        repeat (TIMEOUT) @(negedge clk);
        check("PD aborts the conversion", done_count == dones && done === 1'b0);
        convert(2.5, result, cycles);
        check_code("after PD", 2.5, result);

        // RST_N inside a conversion
        $display("logic: RST_N inside a conversion");
        dones = done_count;
        iph = 3.0 * model.iref;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (20) @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        check("RST_N clears at once", code === 8'd0 && done === 1'b0 && model.init === 1'b1 && model.arm === 1'b0);
        count_unknowns("in a reset inside a conversion");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (TIMEOUT) @(negedge clk);
        check("RST_N aborts the conversion", done_count == dones);
        convert(3.0, result, cycles);
        check_code("after RST_N", 3.0, result);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("cycles_max = %0d", cycles_max);
        $finish;
    end

endmodule
