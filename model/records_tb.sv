`timescale 1ns / 1ps

// results go into held.txt and resolution.txt of the folder given by +records
module records_tb;
    localparam integer charges = 100;
    localparam integer repeats = 200;
    localparam real period_ns = 1000.0;
    localparam real read_ns = 500.0;

    real full_scale_fc[2] = '{200.0, 1600.0};
    real resolution_share[7] = '{0.01, 0.025, 0.05, 0.1, 0.25, 0.5, 1.0};
    string range_name[2] = '{"hg", "lg"};
    string folder;
    integer held_file;
    integer resolution_file;

    // per range: a quiet channel to time the peak and hold the baseline, a noisy one for the runs
    logic low_gain[2] = '{1'b0, 1'b1};
    real quiet_charge[2];
    logic quiet_hit[2];
    logic quiet_hold[2];
    real quiet_out[2];
    real charge[2];
    logic hit[2];
    logic hold[2];
    real out[2];

    for (genvar r = 0; r < 2; r++) begin : lane
        ishape #(.NOISE(0), .SPREAD(0)) quiet (
            .charge_fc(quiet_charge[r]), .hit(quiet_hit[r]), .range(low_gain[r]), .hold(quiet_hold[r]), .out(quiet_out[r]));
        ishape #(.NOISE(1), .SPREAD(0), .SEED(11 + r)) noisy (
            .charge_fc(charge[r]), .hit(hit[r]), .range(low_gain[r]), .hold(hold[r]), .out(out[r]));
    end

    function automatic real held_on(input integer r);
        return r == 0 ? lane[0].quiet.held_v : lane[1].quiet.held_v;
    endfunction

    // peak time from the hit, timed on the hold capacitor, and the quiet held baseline
    task automatic time_peak(input integer r, output real peak_ns, output real baseline_mv);
        real best;
        real start;
        start = $realtime;
        quiet_charge[r] = 0.1 * full_scale_fc[r];
        quiet_hit[r] = 1;
        best = 1e9;
        repeat (3000) begin
            #0.1;
            if (held_on(r) < best) begin
                best = held_on(r);
                peak_ns = $realtime - start;
            end
        end
        #(period_ns - 300.0) quiet_hold[r] = 1;
        #read_ns baseline_mv = 1000.0 * quiet_out[r];
    endtask

    // one hit held at its peak, read later, then tracked again until the next
    task automatic held_hit(input integer r, input real q, input real peak_ns, output real level_mv);
        real start;
        start = $realtime;
        charge[r] = q;
        hit[r] = 1;
        #(peak_ns) hold[r] = 1;
        #(read_ns) level_mv = 1000.0 * out[r];
        hit[r] = 0;
        #(period_ns - read_ns - peak_ns - 100.0) hold[r] = 0;
        #100;
    endtask

    task automatic run_range(input integer r);
        real peak_ns;
        real baseline_mv;
        real level_mv;
        real sum;
        real squares;
        real q;
        real mean;
        time_peak(r, peak_ns, baseline_mv);

        for (int k = 1; k <= charges; k++) begin
            q = full_scale_fc[r] * k / charges;
            held_hit(r, q, peak_ns, level_mv);
            $fdisplay(held_file, "%s %.6f %.6f", range_name[r], q, level_mv);
        end

        foreach (resolution_share[k]) begin
            q = full_scale_fc[r] * resolution_share[k];
            sum = 0.0;
            squares = 0.0;
            repeat (repeats) begin
                held_hit(r, q, peak_ns, level_mv);
                sum += baseline_mv - level_mv;
                squares += (baseline_mv - level_mv) ** 2;
            end
            mean = sum / repeats;
            $fdisplay(resolution_file, "resolution %s %.6f %.6f %.6f", range_name[r], q, mean,
                      $sqrt((squares - sum * sum / repeats) / (repeats - 1)));
        end
    endtask

    initial begin
        for (int r = 0; r < 2; r++) begin
            quiet_charge[r] = 0.0;
            quiet_hit[r] = 0;
            quiet_hold[r] = 0;
            charge[r] = 0.0;
            hit[r] = 0;
            hold[r] = 0;
        end
        if (!$value$plusargs("records=%s", folder)) $fatal(1, "records: no +records=DIR given");
        held_file = $fopen({folder, "/held.txt"}, "w");
        resolution_file = $fopen({folder, "/resolution.txt"}, "w");
        if (held_file == 0 || resolution_file == 0) $fatal(1, "records: cannot write into %s", folder);
        #50;
        fork
            run_range(0);
            run_range(1);
        join
        $fclose(held_file);
        $fclose(resolution_file);
        $display("records: %0d charges and %0d resolution points a range written into %s",
                 charges, $size(resolution_share), folder);
        $finish;
    end
endmodule
