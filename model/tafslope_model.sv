// tafslope real-number model

`timescale 1ns/1ps

module tafslope_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  real        iph,
    output logic [7:0] code,
    output logic       done
);

    // Block parameters
    real gain_12, gain_21, cap_ratio, iref, cap, pedestal_lsb, copy_gain;
    real copy_error_0, copy_error_1, copy_error_2, copy_error_3, copy_error_4;
    real delay_0, delay_0p1, delay_0p3, delay_0p75;
    real offset_v, noise_v, d_reset;
    real c1, c2, lsb;
    integer seed;

    // Control logic
    logic trip, init, samp, msb, arm, clrb;

    tafslope_ctrl ctrl (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .pd    (pd),
        .trip  (trip),
        .init  (init),
        .samp  (samp),
        .msb   (msb),
        .arm   (arm),
        .clrb  (clrb),
        .code  (code),
        .done  (done)
    );

    // Parameter file
    localparam int KEYS = 19;
    string key_names [KEYS] = '{
        "gain_12", "gain_21", "cap_ratio", "iref", "cap", "pedestal_lsb", "copy_gain",
        "copy_error_0", "copy_error_1", "copy_error_2", "copy_error_3", "copy_error_4",
        "delay_0", "delay_0p1", "delay_0p3", "delay_0p75", "offset_v", "noise_v", "d_reset"
    };
    real key_values [KEYS];
    bit  key_seen [KEYS];

    function automatic bit is_blank(input byte character);
        return character == " " || character == "\t" || character == "\r" || character == "\n";
    endfunction

    function automatic string trimmed(input string text);
        int first, last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && is_blank(text[first])) first++;
        while (last >= first && is_blank(text[last])) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Accept [sign] digits [. digits] [e [sign] digits], with a digit before the exponent
    function automatic bit is_number(input string text);
        int  position;
        bit  mantissa;
        position = 0;
        mantissa = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            mantissa = 1;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                mantissa = 1;
            end
        end
        if (!mantissa) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            if (position >= text.len() || !is_digit(text[position])) return 0;
            while (position < text.len() && is_digit(text[position])) position++;
        end
        return position == text.len();
    endfunction

    task automatic read_params;
        string path, line, name, value;
        int    file, line_number, equals, index;
        bit    known;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot read %s", path);

        // Read key = value lines; blank lines and # comments are skipped
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#") continue;
            equals = -1;
            for (int position = 0; position < line.len(); position++)
                if (equals < 0 && line[position] == "=") equals = position;
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "model: %s line %0d is not key = value: %s", path, line_number, line);
            name  = trimmed(line.substr(0, equals - 1));
            value = trimmed(line.substr(equals + 1, line.len() - 1));
            known = 0;
            for (index = 0; index < KEYS; index++) begin
                if (name == key_names[index]) begin
                    known = 1;
                    if (key_seen[index]) $fatal(1, "model: %s gives %s twice", path, name);
                    if (!is_number(value)) $fatal(1, "model: %s = '%s' is not a number", name, value);
                    key_values[index] = value.atoreal();
                    key_seen[index] = 1;
                end
            end
            if (!known) $fatal(1, "model: unknown key %s in %s", name, path);
        end
        $fclose(file);

        // Every key must be present
        for (index = 0; index < KEYS; index++)
            if (!key_seen[index]) $fatal(1, "model: %s is missing from %s", key_names[index], path);

        gain_12      = key_values[0];
        gain_21      = key_values[1];
        cap_ratio    = key_values[2];
        iref         = key_values[3];
        cap          = key_values[4];
        pedestal_lsb = key_values[5];
        copy_gain    = key_values[6];
        copy_error_0 = key_values[7];
        copy_error_1 = key_values[8];
        copy_error_2 = key_values[9];
        copy_error_3 = key_values[10];
        copy_error_4 = key_values[11];
        delay_0      = key_values[12];
        delay_0p1    = key_values[13];
        delay_0p3    = key_values[14];
        delay_0p75   = key_values[15];
        offset_v     = key_values[16];
        noise_v      = key_values[17];
        d_reset      = key_values[18];

        if (iref <= 0 || cap <= 0 || cap_ratio <= 0 || copy_gain <= 0 || noise_v < 0 || d_reset < 0)
            $fatal(1, "model: iref, cap, cap_ratio and copy_gain must be positive, noise_v and d_reset not negative");
        c1  = cap;
        c2  = cap * cap_ratio;
        lsb = iref / 64.0;
    endtask

    // Time in seconds
    function automatic real now();
        return $realtime * 1.0e-9;
    endfunction

    task automatic wait_until(input real time_s);
        if (time_s > now()) #((time_s - now()) * 1.0e9);
    endtask

    function automatic real interpolate(input real x, input real x0, input real y0, input real x1, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // Comparator delay against trip level, held beyond 0 and 0.75 V
    function automatic real comparator_delay(input real level);
        if (level <= 0.0)  return delay_0;
        if (level <= 0.1)  return interpolate(level, 0.0, delay_0, 0.1, delay_0p1);
        if (level <= 0.3)  return interpolate(level, 0.1, delay_0p1, 0.3, delay_0p3);
        if (level <= 0.75) return interpolate(level, 0.3, delay_0p3, 0.75, delay_0p75);
        return delay_0p75;
    endfunction

    // Conveyor copy with its error points, plus the pedestal, during the sample
    function automatic real sample_current(input real photocurrent);
        real x, error_lsb;
        x = photocurrent / iref;
        if (x <= 1.0)      error_lsb = interpolate(x < 0.0 ? 0.0 : x, 0.0, copy_error_0, 1.0, copy_error_1);
        else if (x <= 2.0) error_lsb = interpolate(x, 1.0, copy_error_1, 2.0, copy_error_2);
        else if (x <= 3.0) error_lsb = interpolate(x, 2.0, copy_error_2, 3.0, copy_error_3);
        else if (x <= 4.0) error_lsb = interpolate(x, 3.0, copy_error_3, 4.0, copy_error_4);
        else               error_lsb = copy_error_4;
        return copy_gain * photocurrent + (error_lsb + pedestal_lsb) * lsb;
    endfunction

    // Comparator input noise, one draw a decision
    function automatic real noise_draw();
        return noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // The unit ramps a capacitor from ramp_start at t_enable; the latch takes the
    // comparator on level, so a threshold already passed trips at the enable
    function automatic real trip_time(input real t_enable, input real ramp_start, input real threshold,
                                      input real capacitance, input real level);
        if (threshold <= ramp_start) return t_enable;
        return t_enable + capacitance * (threshold - ramp_start) / iref + comparator_delay(level);
    endfunction

    // Conversion timing
    real    t_sample, t_trip, t_arm, t_a, t_reset_end;
    real    v1, vx, vy, vx_start, cx, cy, gain, polarity;
    integer stage;

    initial begin
        trip = 1'b0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        read_params;

        forever begin : conversion
            trip = 1'b0;

            // Sample: the copy and the pedestal charge C1 for one clock
            @(posedge samp);
            if (pd) disable conversion;
            t_sample = now();
            @(negedge samp);
            v1 = sample_current(iph) * (now() - t_sample) / c1;

            // MSB ramp: C2 is reset for D, then the unit charges it up to C1
            t_trip = trip_time(now() + d_reset, 0.0, v1 + offset_v + noise_draw(), c2, v1);
            wait_until(t_trip);
            trip = 1'b1;

            // Residue stages, X = C1 in odd stages; the offset changes sides with the parity
            for (stage = 1; stage <= 6; stage++) begin
                cx          = stage % 2 ? c1 : c2;
                cy          = stage % 2 ? c2 : c1;
                gain        = stage % 2 ? gain_12 : gain_21;
                polarity    = stage % 2 ? 1.0 : -1.0;
                t_reset_end = t_trip + d_reset;

                // Time to voltage: X charges from the end of the reset to the arm edge, r + T - D
                @(posedge clrb);
                trip = 1'b0;
                t_arm = now();
                vx = iref * (t_arm - t_reset_end) / cx;

                // Voltage to time: Y from zero up to X (trip a), overshoot included
                t_a = trip_time(t_arm, 0.0, vx + polarity * offset_v + noise_draw(), cy, vx);
                vy = iref * (t_a - t_arm) / cy;

                // X is reset for D and ramps back to Y (trip b). It restarts below zero by
                // the measured gain's excess over 1 + C_Y/C_X, as the followers' settling does.
                vx_start = -(gain - 1.0 - cy / cx) * vx;
                t_trip = trip_time(t_a + d_reset, vx_start, vy - polarity * offset_v + noise_draw(), cx, vy);
                wait_until(t_trip);
                trip = 1'b1;
            end

            // Latch b holds until init
            wait (init);
        end
    end

    // Init or PD clears the latches and resets both capacitors
    always @(posedge init or posedge pd) disable conversion;

endmodule
