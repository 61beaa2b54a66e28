// tafslope model sweep

`timescale 1ns/1ps

module tafslope_sweep_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int  TIMEOUT   = 100;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       pd    = 1'b0;
    real        iph   = 0.0;
    logic [7:0] code;
    logic       done;
    integer     edges = 0;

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

    initial begin
        string  path;
        integer out, first_edge, cycles, count, steps;
        real    input_lsb, first_lsb, step_lsb, last_lsb;
        bit     finished;

        // Levels, 0 to 4.8 Iref in steps of 1/16 LSB unless given, so that code 255 lies inside at every corner
        if (!$value$plusargs("first_lsb=%f", first_lsb)) first_lsb = 0.0;
        if (!$value$plusargs("step_lsb=%f", step_lsb))   step_lsb  = 1.0 / 16.0;
        if (!$value$plusargs("last_lsb=%f", last_lsb))   last_lsb  = 4.8 * 64.0;
        if (step_lsb <= 0.0 || last_lsb < first_lsb) $fatal(1, "sweep: the step must be positive and the last level above the first");

        if (!$value$plusargs("out=%s", path)) $fatal(1, "sweep: no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "sweep: cannot write %s", path);
        $fdisplay(out, "# input_lsb code cycles");

        // Reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Convert each level once, START pulsed for one clock right after the last DONE
        steps = $rtoi((last_lsb - first_lsb) / step_lsb + 1.0e-6);
        for (count = 0; count <= steps; count++) begin
            input_lsb = first_lsb + count * step_lsb;
            iph = input_lsb * model.lsb;
            @(negedge clk);
            start = 1'b1;
            first_edge = edges;
            @(negedge clk);
            start = 1'b0;

            finished = 1'b0;
            fork : wait_done
                begin
                    @(posedge done);
                    finished = 1'b1;
                    disable wait_done;
                end
                begin
                    repeat (TIMEOUT) @(posedge clk);
                    disable wait_done;
                end
            join
            if (!finished) $fatal(1, "sweep: no DONE within %0d cycles at %.4f LSB", TIMEOUT, input_lsb);
            cycles = edges - first_edge;
            $fdisplay(out, "%.6f %0d %0d", input_lsb, code, cycles);
            if (count % 512 == 0) $display("sweep: %.4f LSB codes %0d in %0d cycles", input_lsb, code, cycles);
        end

        $fclose(out);
        $display("sweep: %0d conversions written to %s", steps + 1, path);
        $finish;
    end

endmodule
