`timescale 1ns / 1ps

// One charge held as the channel benches hold it: the strobe is timed on the hold
// capacitor of a tracked copy, then a second copy is held at that peak (or later, or
// a set time after its hit) and read 1 us after the hold against a third copy that
// holds its baseline.
module ishape_point #(
    parameter real CHARGE_FC = 20.0,
    parameter real STROBE_FC = CHARGE_FC,
    parameter bit LOW_GAIN = 0,
    parameter real LATE_NS = 0.0,
    parameter real HOLD_AFTER_NS = 0.0
);
    real track_charge = 0.0;
    logic track_hit = 0;
    real track_out;
    real pulse_charge = 0.0;
    logic pulse_hit = 0;
    real pulse_out;
    real base_out;
    logic hold = 0;

    ishape #(.NOISE(0), .SPREAD(0)) track (
        .charge_fc(track_charge), .hit(track_hit), .range(LOW_GAIN), .hold(1'b0), .out(track_out));
    ishape #(.NOISE(0), .SPREAD(0)) pulse (
        .charge_fc(pulse_charge), .hit(pulse_hit), .range(LOW_GAIN), .hold(hold), .out(pulse_out));
    ishape #(.NOISE(0), .SPREAD(0)) base (
        .charge_fc(0.0), .hit(1'b0), .range(LOW_GAIN), .hold(hold), .out(base_out));

    real track_base;
    real track_held[3000];
    real peak_ns;
    real lowest_held;
    real lowest_out;
    real held_mv;
    real drift_v;
    bit done = 0;

    // the tracked copy's hold capacitor a time after its hit, between its samples
    function automatic real tracked_held(input real since_ns);
        integer index;
        real share;
        index = $rtoi(since_ns / 0.1) - 1;
        share = since_ns / 0.1 - 1.0 - index;
        return track_held[index] + (track_held[index + 1] - track_held[index]) * share;
    endfunction

    initial begin
        real early;
        #40 track_base = track_out;
        #10 track_charge = STROBE_FC;
        track_hit = 1;
        lowest_held = 1e9;
        lowest_out = 1e9;

        // Read halfway between the model's steps, because a read at a step may come
        // before or after that step's update.
        #0.05;
        for (int k = 0; k < 3000; k++) begin
            #0.1;
            track_held[k] = track.held_v;
            if (track.held_v < lowest_held) begin
                lowest_held = track.held_v;
                peak_ns = 0.1 * (k + 1);
            end
            if (track_out < lowest_out) lowest_out = track_out;
        end

        #(1000.0 - $realtime) pulse_charge = CHARGE_FC;
        pulse_hit = 1;
        #(HOLD_AFTER_NS > 0.0 ? HOLD_AFTER_NS : peak_ns + LATE_NS) hold = 1;
        #100 early = pulse_out;
        #900 held_mv = 1000.0 * (base_out - pulse_out);
        drift_v = pulse_out - early;
        done = 1;
    end
endmodule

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

    function automatic real larger(input real first, input real second);
        return first > second ? first : second;
    endfunction

    function automatic real smallest(input integer r);
        real least;
        least = peak.track.clamp_level_v[r][0];
        for (int k = 1; k < peak.track.clamp_points[r]; k++)
            if (peak.track.clamp_level_v[r][k] < least) least = peak.track.clamp_level_v[r][k];
        return least;
    endfunction

    // held points: the compared ones, and those that the checks below need
    ishape_point #(.CHARGE_FC(20.0)) peak ();
    ishape_point #(.CHARGE_FC(2.0)) two_fc ();
    ishape_point #(.CHARGE_FC(20.0), .LATE_NS(3.0)) late ();
    ishape_point #(.CHARGE_FC(20.0), .LATE_NS(6.0)) later ();
    ishape_point #(.CHARGE_FC(1600.0), .LOW_GAIN(1)) full_scale ();
    ishape_point #(.CHARGE_FC(400.0), .STROBE_FC(20.0)) clipped_high ();
    ishape_point #(.CHARGE_FC(4000.0), .STROBE_FC(1600.0), .LOW_GAIN(1)) clipped_low ();
    ishape_point #(.CHARGE_FC(2000.0), .HOLD_AFTER_NS(1000.0)) tail_high ();
    ishape_point #(.CHARGE_FC(16000.0), .LOW_GAIN(1), .HOLD_AFTER_NS(1000.0)) tail_low ();
    ishape_point #(.CHARGE_FC(40.0)) double ();
    ishape_point #(.CHARGE_FC(160.0), .LOW_GAIN(1)) low ();
    ishape_point #(.CHARGE_FC(2000.0)) over_high ();
    ishape_point #(.CHARGE_FC(16000.0), .LOW_GAIN(1)) over_low ();
    ishape_point #(.CHARGE_FC(200.0), .HOLD_AFTER_NS(1000.0)) tail_tenth ();

    // one channel with noise, held many times with no charge
    real noisy_out;
    logic noisy_hold = 0;
    ishape #(.NOISE(1), .SPREAD(0), .SEED(7)) noisy (
        .charge_fc(0.0), .hit(1'b0), .range(1'b0), .hold(noisy_hold), .out(noisy_out));

    // channels with their own baseline draws, and one seed given twice
    real spread_out[spread_channels + 1];
    real high_offset[spread_channels + 1];
    real range_offset[spread_channels + 1];
    for (genvar i = 0; i <= spread_channels; i++) begin : spread
        ishape #(.NOISE(0), .SPREAD(1), .SEED(i == spread_channels ? 1 : i + 1), .STEP_NS(1000.0)) channel (
            .charge_fc(0.0), .hit(1'b0), .range(1'b0), .hold(1'b0), .out(spread_out[i]));
        initial #1000 begin
            high_offset[i] = channel.offset_v;
            range_offset[i] = channel.range_offset_v;
        end
    end

    // the first of them again in low gain
    real spread_low_out;
    ishape #(.NOISE(0), .SPREAD(1), .SEED(1), .STEP_NS(1000.0)) spread_low (
        .charge_fc(0.0), .hit(1'b0), .range(1'b1), .hold(1'b0), .out(spread_low_out));

    real gain_v_per_fc[2];
    real buffer_gain;
    real buffer_offset;

    wire all_done = peak.done && two_fc.done && late.done && later.done && full_scale.done && clipped_high.done
        && clipped_low.done && tail_high.done && tail_low.done && double.done && low.done
        && over_high.done && over_low.done && tail_tenth.done;

    // a level on the hold capacitor as the output shows it once held
    function automatic real held_out(input integer r, input real level);
        real held;
        held = level + peak.track.pedestal(r, level);
        return larger(peak.track.output_floor_v[r], buffer_gain * held + buffer_offset);
    endfunction

    // The hold capacitor of one hit as the switch opens, the clamped pulse through the
    // track lag in the model's own steps. The clamp is steep over full scale, so the
    // lag moves the held level by about 1 mV.
    function automatic real clamped(input integer r, input real charge_fc, input real hold_ns);
        real level;
        real now_ns;
        real step_ns;
        real open_ns;
        real drive;
        level = peak.track.baseline_v[r];
        open_ns = hold_ns + 1e9 * peak.track.aperture_s[r];
        now_ns = 0.0;
        while (now_ns < open_ns) begin
            step_ns = open_ns - now_ns < 0.1 ? open_ns - now_ns : 0.1;
            now_ns += step_ns;
            drive = peak.track.baseline_v[r] + charge_fc * peak.track.gain_v_per_fc[r] * peak.track.shape(r, 1e-9 * now_ns)
                + peak.track.beyond(r, charge_fc) * peak.track.tail_v_per_fc[r] * peak.track.tail(r, 1e-9 * now_ns);
            level += (peak.track.clamp(r, drive) - level) * (1.0 - $exp(-1e-9 * step_ns / peak.track.track_tau_s));
        end
        return level;
    endfunction

    initial begin
        real expected;
        real lowest;
        wait (all_done);
        gain_v_per_fc[0] = peak.track.gain_v_per_fc[0];
        gain_v_per_fc[1] = peak.track.gain_v_per_fc[1];
        buffer_gain = peak.track.buffer_gain;
        buffer_offset = peak.track.buffer_offset_v;

        // tracked baselines and peaks
        check(magnitude(peak.track_base - (buffer_gain * peak.track.baseline_v[0] + buffer_offset)) < 1e-9,
              "high-gain baseline in track");
        check(magnitude(low.track_base - (buffer_gain * low.track.baseline_v[1] + buffer_offset)) < 1e-9,
              "low-gain baseline in track");
        check(magnitude(peak.peak_ns - 1e9 * peak.track.peaking_s[0]) < 2.0,
              "high-gain tracked peak near the fitted peaking time");
        check(magnitude(low.peak_ns - 1e9 * low.track.peaking_s[1]) < 2.0,
              "low-gain tracked peak near the fitted peaking time");

        // held amplitudes
        check(magnitude(peak.drift_v) < 1e-6 + magnitude(peak.track.droop_v_per_s) * 1e-6,
              "held value stays within the droop");
        check(magnitude(peak.held_mv / (1000.0 * 20.0 * magnitude(gain_v_per_fc[0]) * buffer_gain) - 1.0) < 0.05,
              "high-gain held amplitude near the fitted gain");
        check(magnitude(low.held_mv / (1000.0 * 160.0 * magnitude(gain_v_per_fc[1]) * buffer_gain) - 1.0) < 0.05,
              "low-gain held amplitude near the fitted gain");
        check(magnitude(double.held_mv / peak.held_mv - 2.0) < 1e-6, "twice the charge holds twice the amplitude");
        check(magnitude(two_fc.held_mv / peak.held_mv - 0.1) < 1e-7, "a tenth of the charge holds a tenth");
        check(peak.held_mv > 0.0 && low.held_mv > 0.0, "held pulses fall from the baseline");
        check(magnitude(peak.held_mv / low.held_mv / (20.0 * gain_v_per_fc[0] / (160.0 * gain_v_per_fc[1])) - 1.0) < 0.02,
              "ranges in the ratio of their fitted gains");
        check(late.held_mv > 0.0 && late.held_mv < peak.held_mv, "a late hold reads less than the peak");

        // the clamp: its levels at its drives, halfway between, flat beyond, and no clamp above its first level
        for (int r = 0; r < 2; r++) begin
            real level[16];
            real input_v[16];
            integer last;
            last = peak.track.clamp_points[r] - 1;
            for (int k = 0; k <= last; k++) begin
                input_v[k] = peak.track.clamp_drive_v[r][k];
                level[k] = peak.track.clamp_level_v[r][k];
                check(magnitude(peak.track.clamp(r, input_v[k]) - level[k]) < 1e-12,
                      $sformatf("clamp of range %0d holds its level %0d at its drive", r, k + 1));
                check(level[k] > input_v[k], $sformatf("clamp of range %0d holds above its drive %0d", r, k + 1));
            end
            for (int k = 0; k < last; k++)
                check(magnitude(peak.track.clamp(r, 0.5 * (input_v[k] + input_v[k + 1])) - 0.5 * (level[k] + level[k + 1])) < 1e-12,
                      $sformatf("clamp of range %0d is a line between its drives %0d and %0d", r, k + 1, k + 2));
            check(magnitude(peak.track.clamp(r, input_v[last] - 10.0) - level[last]) < 1e-12,
                  $sformatf("clamp of range %0d is flat below its last drive", r));
            check(peak.track.clamp(r, level[0] + 0.1) == level[0] + 0.1,
                  $sformatf("range %0d is linear above its clamp", r));
        end

        // a late hold takes the level that its tracked copy had one aperture delay after the edge
        expected = 1000.0 * (late.base_out - held_out(0, late.tracked_held(late.peak_ns + 3.0 + 1e9 * peak.track.aperture_s[0])));
        check(magnitude(late.held_mv - expected) < 0.002 * expected, "a hold 3 ns late samples one aperture delay after its edge");
        expected = 1000.0 * (later.base_out - held_out(0, later.tracked_held(later.peak_ns + 6.0 + 1e9 * peak.track.aperture_s[0])));
        check(magnitude(later.held_mv - expected) < 0.002 * expected, "a hold 6 ns late samples one aperture delay after its edge");
        check(peak.track.aperture_s[0] >= 0.0 && peak.track.aperture_s[1] >= 0.0, "the switch opens no sooner than the edge");

        // over full scale: held at the strobe through the clamp and the track lag, and the tracked output no lower
        expected = 1000.0 * (clipped_high.base_out - held_out(0, clamped(0, 400.0, clipped_high.peak_ns)));
        check(magnitude(clipped_high.held_mv - expected) < 0.5, "400 fC in high gain holds the clamp at its drive");
        check(clipped_high.held_mv < 1000.0 * 400.0 * magnitude(gain_v_per_fc[0]) * buffer_gain,
              "400 fC in high gain holds less than its linear amplitude");
        expected = 1000.0 * (clipped_low.base_out - held_out(1, clamped(1, 4000.0, clipped_low.peak_ns)));
        check(magnitude(clipped_low.held_mv - expected) < 0.5, "4000 fC in low gain holds the clamp at its drive");
        lowest = buffer_gain * smallest(0) + buffer_offset;
        check(over_high.lowest_out >= larger(peak.track.output_floor_v[0], lowest) - 1e-6
              && over_high.lowest_out < larger(peak.track.output_floor_v[0], lowest) + 0.05,
              "high-gain tracked output stops at the clamp's lowest level");
        lowest = buffer_gain * smallest(1) + buffer_offset;
        check(over_low.lowest_out >= larger(peak.track.output_floor_v[1], lowest) - 1e-6
              && over_low.lowest_out < larger(peak.track.output_floor_v[1], lowest) + 0.05,
              "low-gain tracked output stops at the clamp's lowest level");

        // the tail: its fitted level 1 us after the hit, in proportion to the charge beyond full scale, and 1/e
        // one time constant on
        expected = -1000.0 * buffer_gain * peak.track.tail_v_per_fc[0] * (2000.0 - peak.track.tail_from_fc[0]);
        check(magnitude(tail_high.held_mv / expected - 1.0) < 0.01, "high-gain tail held 1 us after 2000 fC");
        expected = -1000.0 * buffer_gain * peak.track.tail_v_per_fc[1] * (16000.0 - peak.track.tail_from_fc[1]);
        check(magnitude(tail_low.held_mv / expected - 1.0) < 0.01, "low-gain tail held 1 us after 16000 fC");
        check(magnitude(tail_tenth.held_mv) < 1e-3 * magnitude(tail_high.held_mv), "a hit at full scale leaves no tail");
        for (int r = 0; r < 2; r++) begin
            real reference_s;
            reference_s = peak.track.tail_reference_s;
            check(magnitude(peak.track.tail(r, reference_s + peak.track.tail_tau_s[r])
                  / peak.track.tail(r, reference_s) - 0.36787944) < 1e-3,
                  $sformatf("tail of range %0d falls to 1/e in its time constant", r));
            check(peak.track.tail(r, peak.track.peaking_s[r]) == 0.0, $sformatf("tail of range %0d is nil at the peak", r));
        end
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
            #10 noisy_hold = 1;
            #9 sample = noisy_out;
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

    // baseline offsets over channels of their own seeds, of the channel and of the low-gain range against it
    initial begin
        real sum[2];
        real squares[2];
        real across;
        real deviation[2];
        real correlation;
        real expected;
        real difference;
        #1001;
        sum = '{0.0, 0.0};
        squares = '{0.0, 0.0};
        across = 0.0;
        for (int i = 0; i < spread_channels; i++) begin
            real high;
            high = high_offset[i];
            difference = range_offset[i];
            sum[0] += high;
            squares[0] += high * high;
            sum[1] += difference;
            squares[1] += difference * difference;
            across += high * (high + difference);
        end
        for (int k = 0; k < 2; k++)
            deviation[k] = $sqrt((squares[k] - sum[k] * sum[k] / spread_channels) / (spread_channels - 1));
        expected = spread[0].channel.spread_v;
        $display("model_spread_mv = %.6f", 1000.0 * deviation[0]);
        $display("model_range_spread_mv = %.6f", 1000.0 * deviation[1]);
        check(expected > 0.0 && magnitude(deviation[0] / expected - 1.0) < 0.3, "baseline spread matches the fitted sigma");
        expected = spread[0].channel.range_spread_v;
        check(expected > 0.0 && magnitude(deviation[1] / expected - 1.0) < 0.3,
              "range difference matches its fitted sigma");

        // the ranges of a channel share their offset, so they correlate as the fit has it
        correlation = (across - sum[0] * (sum[0] + sum[1]) / spread_channels) / (spread_channels - 1)
            / (deviation[0] * $sqrt(deviation[0] ** 2 + deviation[1] ** 2));
        expected = spread[0].channel.spread_v / $sqrt(spread[0].channel.spread_v ** 2 + spread[0].channel.range_spread_v ** 2);
        $display("model_range_correlation = %.4f", correlation);
        check(magnitude(correlation - expected) < 0.5 * (1.0 - expected) + 0.02, "offsets of the two ranges correlate as fitted");
        check(magnitude(spread_out[0] - (spread[0].channel.buffer_gain * spread[0].channel.baseline_v[0]
              + spread[0].channel.buffer_offset_v + spread[0].channel.offset_v)) < 1e-9, "the high-gain output carries the offset");
        check(magnitude(spread_low_out - spread_out[0] - (spread_low.buffer_gain * (spread_low.baseline_v[1]
              - spread_low.baseline_v[0]) + range_offset[0])) < 1e-9, "the low-gain output adds the range difference");
        check(range_offset[0] == spread_low.range_offset_v && high_offset[0] == spread_low.offset_v,
              "one seed gives one offset in either range");
        check(spread_out[0] == spread_out[spread_channels], "one seed gives one baseline");
        check(spread_out[0] != spread_out[1], "two seeds give two baselines");
    end

    initial begin
        #(10.0 + noise_holds * 20.0 + 100.0);
        check(all_done, "every point held and read");
        $display("model_held_mv = %.6f", peak.held_mv);
        $display("model_held_lg_mv = %.6f", low.held_mv);
        $display("model_small_mv = %.6f", two_fc.held_mv);
        $display("model_late_mv = %.6f", late.held_mv);
        $display("model_late_6ns_mv = %.6f", later.held_mv);
        $display("model_full_scale_mv = %.6f", full_scale.held_mv);
        $display("model_over_hg_mv = %.6f", over_high.held_mv);
        $display("model_over_lg_mv = %.6f", over_low.held_mv);
        $display("model_clipped_hg_mv = %.6f", clipped_high.held_mv);
        $display("model_clipped_lg_mv = %.6f", clipped_low.held_mv);
        $display("model_tail_hg_mv = %.6f", tail_high.held_mv);
        $display("model_tail_lg_mv = %.6f", tail_low.held_mv);
        $display("model_peak_hg_ns = %.3f", peak.peak_ns);
        $display("model_peak_lg_ns = %.3f", low.peak_ns);
        $display("testbench: %0d checks, %0d failed", checks, failures);
        $finish;
    end
endmodule
