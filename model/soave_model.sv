`timescale 1ns / 1ps

module soave_model (
    input  real         vdda,
    input  real         vssa,
    input  real         vin,
    input  real         vref,
    input  real         ibias,
    input  logic        clk,
    input  logic        en,
    input  logic        cal,
    input  logic [89:0] trim,
    output logic [15:1] t
);

    // block figures of one corner, read from the file named by +model=
    real gain;
    real swing_positive;
    real swing_negative;
    real scale;
    real tap [1:15];
    real offset [1:15];
    real noise_rms;
    real trim_step [1:15];
    real latch_noise;
    real wake_delay;
    real wake_tau;
    integer seed;
    integer latch_seed;

    // input-referred thresholds
    real level [1:15];

    real woke_at;
    real difference;
    real settled;
    real sample;
    integer noise_nv;
    real latch_sample;

    // compression toward the outer thresholds, one swing for each sign
    function automatic real swing(input real input_v);
        return input_v >= 0.0 ? swing_positive : swing_negative;
    endfunction

    function automatic real preamplifier(input real input_v);
        return swing(input_v) * $tanh(gain * input_v / swing(input_v));
    endfunction

    // trim of comparator k in steps, sign and magnitude
    function automatic integer trim_value(input integer k);
        integer magnitude;
        magnitude = trim[6 * (k - 1) +: 5];
        return trim[6 * (k - 1) + 5] ? magnitude : -magnitude;
    endfunction

    function automatic real threshold(input integer k);
        return scale * tap[k] + offset[k] + trim_step[k] * trim_value(k);
    endfunction

    // one Gaussian draw of the latch's decision noise, at its input
    function automatic real latch_draw();
        return $dist_normal(latch_seed, 0, $rtoi(latch_noise * 1e9)) * 1e-9;
    endfunction

    task automatic place_levels();
        for (int k = 1; k <= 15; k++) begin
            if (threshold(k) >= swing_positive || threshold(k) <= -swing_negative)
                $fatal(1, "soave_model: threshold %0d beyond the output swing", k);
            level[k] = swing(threshold(k)) / gain * $atanh(threshold(k) / swing(threshold(k)));
        end
    endtask

    task automatic load(input string path);
        integer file;
        integer k;
        reg [8 * 32 - 1:0] name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "soave_model: cannot open %s", path);
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            case (name)
                "gain":       gain = value;
                "swing_positive": swing_positive = value;
                "swing_negative": swing_negative = value;
                "scale":      scale = value;
                "noise_rms":  noise_rms = value;
                "latch_noise": latch_noise = value;
                "wake_delay": wake_delay = value;
                "wake_tau":   wake_tau = value;
                "seed":       seed = $rtoi(value);
                default: begin
                    if ($sscanf(name, "tap%d", k) == 1 && k >= 1 && k <= 15) tap[k] = value;
                    else if ($sscanf(name, "offset%d", k) == 1 && k >= 1 && k <= 15) offset[k] = value;
                    else if ($sscanf(name, "trim_step%d", k) == 1 && k >= 1 && k <= 15) trim_step[k] = value;
                    else $fatal(1, "soave_model: unknown parameter %s in %s", name, path);
                end
            endcase
        end
        if (!$feof(file)) $fatal(1, "soave_model: unreadable line in %s", path);
        $fclose(file);
    endtask

    // figures left out of the file fail the check below, while a missing trim step or latch noise is taken as zero
    initial begin
        string path;

        gain = 0.0;
        swing_positive = 0.0;
        swing_negative = 0.0;
        scale = 0.0;
        noise_rms = -1.0;
        latch_noise = 0.0;
        wake_delay = -1.0;
        wake_tau = -1.0;
        seed = 1;
        for (int k = 1; k <= 15; k++) begin
            tap[k] = 0.0;
            offset[k] = 0.0;
            trim_step[k] = 0.0;
        end
        if (!$value$plusargs("model=%s", path)) $fatal(1, "soave_model: no +model= parameter file");
        load(path);
        void'($value$plusargs("noise_seed=%d", seed));
        if (gain <= 0.0 || swing_positive <= 0.0 || swing_negative <= 0.0 || scale <= 0.0 || noise_rms < 0.0
                || wake_delay < 0.0 || wake_tau <= 0.0)
            $fatal(1, "soave_model: %s lacks gain, swings, scale, noise_rms, wake_delay or wake_tau", path);
        if (latch_noise < 0.0) $fatal(1, "soave_model: negative latch_noise in %s", path);
        for (int k = 1; k <= 15; k++) begin
            if (trim_step[k] < 0.0) $fatal(1, "soave_model: negative trim_step%0d in %s", k, path);
        end
        // The latch draws take a sequence of their own, so the input noise keeps its sequence whether they are on
        // or off.
        latch_seed = seed + 7919;
        place_levels();
    end

    // levels follow the trims, checked once the trims are known
    always @(trim) begin
        if (!$isunknown(trim)) place_levels();
    end

    // wake-up, delay and time constant of the preamplifier output after EN
    initial woke_at = 0.0;

    always @(posedge en) woke_at = $realtime;

    function automatic real settling(input real now);
        if (now < woke_at + wake_delay) return 0.0;
        return 1.0 - $exp(-(now - woke_at - wake_delay) / wake_tau);
    endfunction

    // decisions on the falling edge, held past the rising edge that registers them
    // The latches' state at power-up and their decisions before the bias has settled are not defined, so both are
    // given as x.
    initial t = 'x;

    always @(negedge clk) begin
        if (vdda - vssa < 1.5 || (en && ibias < 5e-6) || (en && ($isunknown(cal) || $isunknown(trim)))) begin
            t <= #1 'x;
        end else if (en && cal) begin
            // calibration, each latch on its own tap pair and so at zero difference
            for (int k = 1; k <= 15; k++) begin
                latch_sample = latch_draw();
                t[k] <= #1 $realtime < woke_at + wake_delay ? 1'bx
                    : 0.0 > offset[k] + trim_step[k] * trim_value(k) + latch_sample;
            end
        end else if (en) begin
            // The noise is an estimate, because ngspice's devices are silent in transient: one Gaussian draw a
            // decision from a seeded sequence, sized by the input-referred density of .noise over 100 kHz to 10 MHz.
            noise_nv = $dist_normal(seed, 0, $rtoi(noise_rms * 1e9));
            difference = vin - vref + noise_nv * 1e-9;
            settled = settling($realtime);
            sample = settled * preamplifier(difference);
            for (int k = 1; k <= 15; k++) begin
                latch_sample = latch_draw();
                t[k] <= #1 $realtime < woke_at + wake_delay ? 1'bx : sample > threshold(k) + latch_sample;
            end
        end
    end

endmodule
