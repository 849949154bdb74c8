`timescale 1ns / 1ps

// model_held_mv, with noise and spread off, is the figure that the model bench compares
module ishape_tb;
    localparam real electron_fc = 1.602177e-4;
    localparam integer noise_holds = 200;
    localparam integer spread_channels = 64;

    integer checks = 0;
    integer failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // quiet channels: a tracked pulse to time the peak, then held pulses and held baselines
    real charge[8];
    logic hit[8];
    logic range[8];
    logic hold[8];
    real out[8];

    for (genvar i = 0; i < 8; i++) begin : quiet
        ishape #(.NOISE(0), .SPREAD(0)) channel (
            .charge_fc(charge[i]), .hit(hit[i]), .range(range[i]), .hold(hold[i]), .out(out[i]));
    end

    // one channel with noise, held many times with no charge
    real noisy_out;
    logic noisy_hold = 0;
    ishape #(.NOISE(1), .SPREAD(0), .SEED(7)) noisy (
        .charge_fc(0.0), .hit(1'b0), .range(1'b0), .hold(noisy_hold), .out(noisy_out));

    // channels with their own baseline draws, and one seed given twice
    real spread_out[spread_channels + 1];
    for (genvar i = 0; i <= spread_channels; i++) begin : spread
        ishape #(.NOISE(0), .SPREAD(1), .SEED(i == spread_channels ? 1 : i + 1), .STEP_NS(1000.0)) channel (
            .charge_fc(0.0), .hit(1'b0), .range(1'b0), .hold(1'b0), .out(spread_out[i]));
    end

    real peak_time_ns[2];
    real peak_level[2];
    real held_mv[2];
    real double_mv;
    real gain_v_per_fc[2];
    real buffer_gain;

    function automatic real held_on(input integer i);
        return i == 0 ? quiet[0].channel.held_v : quiet[2].channel.held_v;
    endfunction

    // tracked pulse in one range, its peak timed on the hold capacitor as the channel bench does
    task automatic time_peak(input integer i, input integer r, input real q);
        real best;
        range[i] = r;
        #(50.0 - $realtime) charge[i] = q;
        hit[i] = 1;
        best = 1e9;
        repeat (3000) begin
            #0.1;
            if (held_on(i) < best) begin
                best = held_on(i);
                peak_time_ns[r] = $realtime;
            end
        end
        peak_level[r] = best;
    endtask

    initial begin
        for (int i = 0; i < 8; i++) begin
            charge[i] = 0.0;
            hit[i] = 0;
            range[i] = 0;
            hold[i] = 0;
        end
        range[2] = 1;
        range[3] = 1;
        range[6] = 1;
        range[7] = 1;
    end

    initial begin
        real high_base;
        real low_base;
        real level;
        #1;
        gain_v_per_fc[0] = quiet[0].channel.gain_v_per_fc[0];
        gain_v_per_fc[1] = quiet[0].channel.gain_v_per_fc[1];
        buffer_gain = quiet[0].channel.buffer_gain;

        // baselines in track
        high_base = buffer_gain * quiet[0].channel.baseline_v[0] + quiet[0].channel.buffer_offset_v;
        low_base = buffer_gain * quiet[2].channel.baseline_v[1] + quiet[2].channel.buffer_offset_v;
        #39;
        check(magnitude(out[0] - high_base) < 1e-9, "high-gain baseline in track");
        check(magnitude(out[2] - low_base) < 1e-9, "low-gain baseline in track");

        // peak times, then holds at them on other channels
        fork
            time_peak(0, 0, 20.0);
            time_peak(2, 1, 160.0);
        join
        check(magnitude(peak_time_ns[0] - 50.0 - 1e9 * quiet[0].channel.peaking_s[0]) < 2.0,
              "high-gain tracked peak near the fitted peaking time");
        check(magnitude(peak_time_ns[1] - 50.0 - 1e9 * quiet[2].channel.peaking_s[1]) < 2.0,
              "low-gain tracked peak near the fitted peaking time");

        // held pulses from 1000 ns, read 1 us after the hold
        fork
            begin #(1000.0 - $realtime) charge[1] = 20.0; hit[1] = 1; end
            begin #(1000.0 - $realtime) charge[4] = 40.0; hit[4] = 1; end
            begin #(1000.0 - $realtime) charge[3] = 160.0; hit[3] = 1; end
        join
        fork
            begin #(950.0 + peak_time_ns[0] - $realtime) hold[1] = 1; hold[4] = 1; hold[5] = 1; end
            begin #(950.0 + peak_time_ns[1] - $realtime) hold[3] = 1; hold[6] = 1; end
        join
        fork
            begin
                #(1050.0 + peak_time_ns[0] - $realtime) level = out[1];
                #900;
                held_mv[0] = 1000.0 * (out[5] - out[1]);
                double_mv = 1000.0 * (out[5] - out[4]);
                check(magnitude(out[1] - level) < 1e-6 + magnitude(quiet[1].channel.droop_v_per_s) * 1e-6,
                      "held value stays within the droop");
            end
            begin
                #(1950.0 + peak_time_ns[1] - $realtime);
                held_mv[1] = 1000.0 * (out[6] - out[3]);
            end
        join

        check(magnitude(held_mv[0] / (1000.0 * 20.0 * magnitude(gain_v_per_fc[0]) * buffer_gain) - 1.0) < 0.05,
              "high-gain held amplitude near the fitted gain");
        check(magnitude(held_mv[1] / (1000.0 * 160.0 * magnitude(gain_v_per_fc[1]) * buffer_gain) - 1.0) < 0.05,
              "low-gain held amplitude near the fitted gain");
        check(magnitude(double_mv / held_mv[0] - 2.0) < 1e-6, "twice the charge holds twice the amplitude");
        check(held_mv[0] > 0.0 && held_mv[1] > 0.0, "held pulses fall from the baseline");
        check(magnitude(held_mv[0] / held_mv[1] / (20.0 * gain_v_per_fc[0] / (160.0 * gain_v_per_fc[1])) - 1.0) < 0.02,
              "ranges in the ratio of their fitted gains");
    end

    // noise: sample deviation of the held level over many holds
    initial begin
        real sum;
        real squares;
        real sample;
        real expected;
        real deviation;
        sum = 0.0;
        squares = 0.0;
        #10;
        repeat (noise_holds) begin
            #30 noisy_hold = 1;
            #19 sample = noisy_out;
            sum += sample;
            squares += sample * sample;
            #1 noisy_hold = 0;
        end
        deviation = $sqrt((squares - sum * sum / noise_holds) / (noise_holds - 1));
        expected = noisy.enc_e[0] * electron_fc * magnitude(noisy.gain_v_per_fc[0]) * noisy.buffer_gain;
        $display("model_noise_mv = %.6f", 1000.0 * deviation);
        $display("expected_noise_mv = %.6f", 1000.0 * expected);
        check(expected > 0.0 && magnitude(deviation / expected - 1.0) < 0.15, "held noise matches the fitted ENC");
    end

    // baseline spread over channels of their own seeds
    initial begin
        real sum;
        real squares;
        real deviation;
        real expected;
        #1001;
        sum = 0.0;
        squares = 0.0;
        for (int i = 0; i < spread_channels; i++) begin
            sum += spread_out[i];
            squares += spread_out[i] * spread_out[i];
        end
        deviation = $sqrt((squares - sum * sum / spread_channels) / (spread_channels - 1));
        expected = spread[0].channel.spread_v[0];
        $display("model_spread_mv = %.6f", 1000.0 * deviation);
        check(expected > 0.0 && magnitude(deviation / expected - 1.0) < 0.3, "baseline spread matches the fitted sigma");
        check(spread_out[0] == spread_out[spread_channels], "one seed gives one baseline");
        check(spread_out[0] != spread_out[1], "two seeds give two baselines");
    end

    initial begin
        #(10.0 + noise_holds * 50.0 + 100.0);
        $display("model_held_mv = %.6f", held_mv[0]);
        $display("model_held_lg_mv = %.6f", held_mv[1]);
        $display("model_peak_hg_ns = %.3f", peak_time_ns[0] - 50.0);
        $display("model_peak_lg_ns = %.3f", peak_time_ns[1] - 50.0);
        $display("testbench: %0d checks, %0d failed", checks, failures);
        $finish;
    end
endmodule
