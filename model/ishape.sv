`timescale 1ns / 1ps

// parameters come at time zero from the file of +ishape_params, which the model bench writes
module ishape #(
    parameter integer SEED = 1,
    parameter bit NOISE = 1,
    parameter bit SPREAD = 1,
    parameter real STEP_NS = 0.1
) (
    input  real  charge_fc,
    input  logic hit,
    input  logic range,
    input  logic hold,
    output real  out
);
    localparam real electron_fc = 1.602177e-4;
    localparam integer hits_kept = 64;
    localparam integer clamp_kept = 16;

    // per range, 0 high gain and 1 low gain
    real gain_v_per_fc[2];
    real baseline_v[2];
    real peaking_s[2];
    real delay_s[2];
    real order[2];
    real enc_e[2];
    real output_floor_v[2];
    integer clamp_points[2];
    real clamp_drive_v[2][clamp_kept];
    real clamp_level_v[2][clamp_kept];
    real aperture_s[2];
    real tail_v_per_fc[2];
    real tail_from_fc[2];
    real tail_tau_s[2];
    real pedestal_v[2];
    real pedestal_slope[2];
    real pedestal_reference_v[2];

    real buffer_gain;
    real buffer_offset_v;
    real buffer_tau_s;
    real track_tau_s;
    real droop_v_per_s;
    real tail_reference_s;
    real spread_v;
    real range_spread_v;

    real hit_time_s[hits_kept];
    real hit_charge_fc[hits_kept];
    integer hit_count = 0;
    integer folded = 0;
    real tail_sum_v[2] = '{0.0, 0.0};
    real tail_sum_s = 0.0;

    integer seed = SEED;
    real offset_v;
    real range_offset_v;
    real held_v;
    real last_s;
    bit holding = 0;
    bit ready = 0;
    bit started = 0;

    string params_path;

    function automatic real param(input string name);
        integer file;
        integer count;
        string key;
        real value;
        file = $fopen(params_path, "r");
        if (file == 0) $fatal(1, "ishape: cannot open %s", params_path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", key, value);
            if (count == 2 && key == name) begin
                $fclose(file);
                return value;
            end
            if (count != 2) void'($fgets(key, file));
        end
        $fclose(file);
        $fatal(1, "ishape: %s has no %s", params_path, name);
        return 0.0;
    endfunction

    // standard normal draw, Box-Muller on the instance's own seed
    function automatic real gaussian();
        real first;
        real second;
        first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    function automatic integer selected();
        if (range === 1'b0) return 0;
        if (range === 1'b1) return 1;
        $fatal(1, "ishape: range is %b at %0t", range, $realtime);
        return 0;
    endfunction

    // CR-RC² response of one range, u^n exp(n (1 - u)), peak 1 at the peaking time
    function automatic real shape(input integer r, input real since_s);
        real u;
        u = (since_s - delay_s[r]) / (peaking_s[r] - delay_s[r]);
        if (u <= 0.0) return 0.0;
        return $exp(order[r] * ($ln(u) + 1.0 - u));
    endfunction

    // What an overload leaves once its pulse has passed, falling from its fitted level
    // at the reference time with its own time constant. It comes in as the pulse dies
    // away, so the pulse keeps its fitted peak.
    function automatic real tail(input integer r, input real since_s);
        if (since_s <= peaking_s[r]) return 0.0;
        return (1.0 - shape(r, since_s)) * $exp(-(since_s - tail_reference_s) / tail_tau_s[r]);
    endfunction

    // Only the charge beyond full scale leaves a tail, since a hit within the range
    // overloads nothing.
    function automatic real beyond(input integer r, input real charge_fc);
        return charge_fc > tail_from_fc[r] ? charge_fc - tail_from_fc[r] : 0.0;
    endfunction

    // the shaper's clamp, lines through the levels held over full scale and flat beyond them
    function automatic real clamp(input integer r, input real drive);
        real level;
        integer last;
        last = clamp_points[r] - 1;
        if (drive >= clamp_drive_v[r][0])
            level = clamp_level_v[r][0];
        else if (drive <= clamp_drive_v[r][last])
            level = clamp_level_v[r][last];
        else begin
            integer k;
            k = 0;
            while (drive < clamp_drive_v[r][k + 1]) k++;
            level = clamp_level_v[r][k] + (clamp_level_v[r][k + 1] - clamp_level_v[r][k])
                * (drive - clamp_drive_v[r][k]) / (clamp_drive_v[r][k + 1] - clamp_drive_v[r][k]);
        end
        return drive > level ? drive : level;
    endfunction

    // A hit whose pulse has died away, 50 peaking times on, leaves only its tail, a
    // plain exponential, so it is folded into one sum a range. Each step then sums
    // the few hits of the last microsecond or so, however long the tails last.
    function automatic void fold(input real now_s);
        real pulse_s;
        real since_s;
        pulse_s = 50.0 * (peaking_s[0] > peaking_s[1] ? peaking_s[0] : peaking_s[1]);
        for (int r = 0; r < 2; r++)
            tail_sum_v[r] *= $exp(-(now_s - tail_sum_s) / tail_tau_s[r]);
        tail_sum_s = now_s;
        if (folded < hit_count - hits_kept) folded = hit_count - hits_kept;
        while (folded < hit_count && now_s - hit_time_s[folded % hits_kept] > pulse_s) begin
            since_s = now_s - hit_time_s[folded % hits_kept];
            for (int r = 0; r < 2; r++)
                tail_sum_v[r] += beyond(r, hit_charge_fc[folded % hits_kept]) * tail_v_per_fc[r] * tail(r, since_s);
            folded++;
        end
    endfunction

    function automatic real shaped(input real now_s);
        integer r;
        real level;
        real since_s;
        r = selected();
        level = baseline_v[r] + tail_sum_v[r] * $exp(-(now_s - tail_sum_s) / tail_tau_s[r]);
        for (int k = hit_count - 1; k >= folded; k--) begin
            since_s = now_s - hit_time_s[k % hits_kept];
            level += hit_charge_fc[k % hits_kept] * gain_v_per_fc[r] * shape(r, since_s)
                + beyond(r, hit_charge_fc[k % hits_kept]) * tail_v_per_fc[r] * tail(r, since_s);
        end
        return clamp(r, level);
    endfunction

    function automatic real pedestal(input integer r, input real level);
        return pedestal_v[r] + pedestal_slope[r] * (level - pedestal_reference_v[r]);
    endfunction

    // the buffer's target, no lower than the bottom of its swing
    function automatic real driven(input integer r);
        real level;
        level = buffer_gain * held_v + buffer_offset_v + offset_v + (r == 1 ? range_offset_v : 0.0);
        return level < output_floor_v[r] ? output_floor_v[r] : level;
    endfunction

    // the hold capacitor follows the shaper through the switch, or droops while held,
    // and the buffer follows the hold capacitor
    task automatic advance();
        real now_s;
        real elapsed;
        integer r;
        now_s = $realtime * 1e-9;
        if (!ready) return;
        r = selected();
        if (!started) begin
            held_v = baseline_v[r];
            out = driven(r);
            last_s = now_s;
            started = 1;
            return;
        end
        elapsed = now_s - last_s;
        if (elapsed <= 0.0) return;
        fold(now_s);
        if (holding)
            held_v += droop_v_per_s * elapsed;
        else
            held_v += (shaped(now_s) - held_v) * (1.0 - $exp(-elapsed / track_tau_s));
        out += (driven(r) - out) * (1.0 - $exp(-elapsed / buffer_tau_s));
        last_s = now_s;
    endtask

    initial begin
        // the first draws of nearby seeds lie close together, so a few are thrown away
        repeat (8) void'($random(seed));
        if (!$value$plusargs("ishape_params=%s", params_path))
            $fatal(1, "ishape: no +ishape_params=FILE given");
        foreach (gain_v_per_fc[r]) begin
            string prefix;
            prefix = r == 0 ? "hg_" : "lg_";
            gain_v_per_fc[r] = param({prefix, "gain_v_per_fc"});
            baseline_v[r] = param({prefix, "baseline_v"});
            peaking_s[r] = param({prefix, "peaking_s"});
            delay_s[r] = param({prefix, "delay_s"});
            order[r] = param({prefix, "order"});
            enc_e[r] = param({prefix, "enc_e"});
            output_floor_v[r] = param({prefix, "output_floor_v"});
            clamp_points[r] = $rtoi(param({prefix, "clamp_points"}));
            if (clamp_points[r] < 3 || clamp_points[r] > clamp_kept)
                $fatal(1, "ishape: %s has %0d %sclamp points, not 3 to %0d", params_path, clamp_points[r], prefix, clamp_kept);
            for (int k = 0; k < clamp_points[r]; k++) begin
                clamp_drive_v[r][k] = param($sformatf("%sclamp_drive_%0d_v", prefix, k + 1));
                clamp_level_v[r][k] = param($sformatf("%sclamp_level_%0d_v", prefix, k + 1));
            end
            aperture_s[r] = param({prefix, "aperture_s"});
            tail_v_per_fc[r] = param({prefix, "tail_v_per_fc"});
            tail_from_fc[r] = param({prefix, "tail_from_fc"});
            tail_tau_s[r] = param({prefix, "tail_tau_s"});
            pedestal_v[r] = param({prefix, "pedestal_v"});
            pedestal_slope[r] = param({prefix, "pedestal_slope"});
            pedestal_reference_v[r] = param({prefix, "pedestal_reference_v"});
        end

        // one offset a channel, and the small difference of the low-gain range from it
        spread_v = param("spread_v");
        range_spread_v = param("range_spread_v");
        offset_v = SPREAD ? spread_v * gaussian() : 0.0;
        range_offset_v = SPREAD ? range_spread_v * gaussian() : 0.0;
        buffer_gain = param("buffer_gain");
        buffer_offset_v = param("buffer_offset_v");
        buffer_tau_s = param("buffer_tau_s");
        track_tau_s = param("track_tau_s");
        droop_v_per_s = param("droop_v_per_s");
        tail_reference_s = param("tail_reference_s");
        ready = 1;
    end

    always #(STEP_NS) advance();

    always @(posedge hit) begin
        wait (ready);
        advance();
        hit_time_s[hit_count % hits_kept] = $realtime * 1e-9;
        hit_charge_fc[hit_count % hits_kept] = charge_fc;
        hit_count++;
    end

    // The switch opens one aperture delay after the hold's edge, and the pedestal and
    // one noise draw land on the hold capacitor then. A hold that falls again within
    // the delay holds nothing.
    always @(posedge hold) begin
        integer r;
        wait (ready);
        #(1e9 * aperture_s[selected()]);
        if (hold === 1'b1) begin
            advance();
            r = selected();
            held_v += pedestal(r, held_v);
            if (NOISE) held_v += enc_e[r] * electron_fc * (gain_v_per_fc[r] < 0 ? -gain_v_per_fc[r] : gain_v_per_fc[r]) * gaussian();
            holding = 1;
        end
    end

    always @(negedge hold) begin
        wait (ready);
        advance();
        holding = 0;
    end
endmodule
