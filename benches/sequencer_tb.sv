// HOSIC sequencer bench around the model
`timescale 1ns/1ps

module sequencer_tb;

    localparam real Period = 25.0;
    localparam int Slots = 16;
    localparam int Cycles = 135;
    localparam int Length = Slots * Cycles;
    localparam int ModeFall = 130 * Slots;
    localparam int Strobes = 133;
    localparam int ClockLimit = 500000;
    localparam real VrefP = 1.3, VrefN = 0.5, Vcm = 0.9;
    localparam real Vref = VrefP - VrefN;
    localparam real Lsb = 2.0 * Vref / 2048.0;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic        cmphi, cmplo;
    logic        phir, phire, phi1, phi1e, phi2, phi2e, phic, mode;
    logic [10:0] code;
    logic        done;
    real         vinp = Vcm, vinn = Vcm, vrefp = VrefP, vrefn = VrefN, vcm = Vcm;

    // Let a scenario hold the latch pair that the sequencer reads
    logic        forcing = 1'b0;
    logic [1:0]  forced = 2'b01;
    logic        decision_hi, decision_lo;

    assign decision_hi = forcing ? forced[1] : cmphi;
    assign decision_lo = forcing ? forced[0] : cmplo;

    hosic_seq sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .cmphi(decision_hi), .cmplo(decision_lo),
        .phir(phir), .phire(phire), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .phic(phic), .mode(mode),
        .code(code), .done(done)
    );

    hosic_adc_model converter (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm),
        .phir(phir), .phire(phire), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .phic(phic), .mode(mode),
        .cmphi(cmphi), .cmplo(cmplo)
    );

    always #(Period / 2) clk = !clk;

    // Count checks and failures
    int checks = 0, failures = 0;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // Stop at a clock count, so that a hang fails
    int clocks = 0;

    always @(posedge clk) begin
        clocks++;
        if (clocks == ClockLimit) begin
            check(0, $sformatf("the bench reached its limit of %0d clocks", ClockLimit));
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // Follow the expected slot of the conversion, -1 when idle
    // Release of rst_n is left out, since every scenario waits longer than the synchroniser.
    int position = -1;
    bit start_seen = 1'b0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            position <= -1;
            start_seen <= 1'b0;
        end else begin
            start_seen <= start;
            if (start && (position < 0 || position == Length - 1 || !start_seen))
                position <= 0;
            else if (position == Length - 1)
                position <= -1;
            else if (position >= 0)
                position <= position + 1;
        end

    // Compare the phases with the timing table in the middle of each slot
    localparam int Phases = 8;
    string names [Phases] = '{"PHIR", "PHIRE", "MODE", "PHI1", "PHI1E", "PHI2", "PHIC", "PHI2E"};
    int mismatches [Phases];
    logic [Phases-1:0] seen, wanted;

    function automatic logic [Phases-1:0] table_phases(input int at);
        int cycle, slot;
        bit idle, active;
        idle = at < 0;
        cycle = at / Slots;
        slot = at % Slots;
        active = !idle && cycle >= 2;
        table_phases[0] = idle || cycle < 2;
        table_phases[1] = idle || cycle == 0 || (cycle == 1 && slot != 15);
        table_phases[2] = idle || cycle <= 129;
        table_phases[3] = active && slot <= 6;
        table_phases[4] = active && slot <= 5;
        table_phases[5] = active && slot >= 8 && slot <= 14;
        table_phases[6] = active && slot == 15;
        table_phases[7] = active && slot >= 8 && slot <= 13;
    endfunction

    always @(negedge clk) begin
        seen = {phi2e, phic, phi2, phi1e, phi1, mode, phire, phir};
        wanted = table_phases(position);
        for (int index = 0; index < Phases; index++)
            if (seen[index] !== wanted[index]) begin
                if (mismatches[index] < 3)
                    $display("at %0.1f ns, slot %0d: %s is %b, table %b", $realtime, position, names[index],
                             seen[index], wanted[index]);
                mismatches[index]++;
            end
    end

    // Check the table, then clear the counts
    task automatic check_table(input string scenario);
        for (int index = 0; index < Phases; index++) begin
            check(mismatches[index] == 0, $sformatf("%s: %s left the timing table in %0d slots",
                                                     scenario, names[index], mismatches[index]));
            mismatches[index] = 0;
        end
    endtask

    // Watch PHI1 against PHI2 and PHI2E
    int overlaps = 0;

    always @(phi1 or phi2 or phi2e)
        if (phi1 === 1'b1 && (phi2 === 1'b1 || phi2e === 1'b1))
            overlaps++;

    // Watch the strobe against reset
    int reset_strobes = 0;

    always @(posedge phic)
        if (phir !== 1'b0 || rst_n !== 1'b1)
            reset_strobes++;

    // Time the fall of PHIRE against the fall of PHIR
    realtime phire_fell = -1.0;
    int phire_late = 0, phir_falls = 0;

    always @(negedge phire)
        phire_fell = $realtime;

    always @(negedge phir) begin
        phir_falls++;
        if (phire !== 1'b0) begin
            if (phire_late < 3)
                $display("at %0.1f ns: PHIR fell while PHIRE was %b", $realtime, phire);
            phire_late++;
        end else if ($realtime - phire_fell < Period - 0.001 || $realtime - phire_fell > Period + 0.001) begin
            if (phire_late < 3)
                $display("at %0.1f ns: PHIR fell %0.3f ns after PHIRE, not one slot", $realtime,
                         $realtime - phire_fell);
            phire_late++;
        end
    end

    // Count the strobes and MODE of each conversion, and judge them at its done
    int strobes = 0, mode_low = 0, mode_fell_at = -1, phire_alone = 0;
    int dones = 0, stray_dones = 0, code_changes = 0, completed = 0;
    bit finishing = 1'b0;
    logic previous_phic = 1'b0, previous_mode = 1'b1;
    logic [10:0] previous_code = '0;

    always @(negedge clk) begin
        if (done === 1'b1) begin
            dones++;
            if (!finishing)
                stray_dones++;
            else begin
                completed++;
                check(strobes == Strobes, $sformatf("conversion %0d: %0d PHIC strobes, not %0d",
                                                    completed, strobes, Strobes));
                check(mode_fell_at == ModeFall && mode_low == Length - ModeFall,
                      $sformatf("conversion %0d: MODE fell at slot %0d and stayed low %0d slots, not %0d and %0d",
                                completed, mode_fell_at, mode_low, ModeFall, Length - ModeFall));
            end
        end
        if (rst_n === 1'b1 && code !== previous_code && done !== 1'b1)
            code_changes++;
        previous_code = code;

        if (position == 0) begin
            strobes = 0;
            mode_low = 0;
            mode_fell_at = -1;
        end
        if (phic === 1'b1 && previous_phic !== 1'b1)
            strobes++;
        if (mode === 1'b0)
            mode_low++;
        if (mode === 1'b0 && previous_mode === 1'b1)
            mode_fell_at = position;
        if (phire === 1'b1 && phir !== 1'b1)
            phire_alone++;
        previous_phic = phic;
        previous_mode = mode;
        finishing = position == Length - 1;
    end

    // Check the event counts of a scenario, then clear them
    task automatic check_events(input string scenario, input int conversions, input int reset_falls);
        check(overlaps == 0, $sformatf("%s: PHI1 overlapped PHI2 or PHI2E %0d times", scenario, overlaps));
        check(reset_strobes == 0, $sformatf("%s: %0d strobes in reset", scenario, reset_strobes));
        check(phire_late == 0 && phire_alone == 0,
              $sformatf("%s: PHIRE fell other than one slot before PHIR %0d times, and was high alone in %0d slots",
                        scenario, phire_late, phire_alone));
        check(phir_falls == reset_falls, $sformatf("%s: PHIR fell %0d times, not %0d", scenario, phir_falls, reset_falls));
        check(dones == conversions && stray_dones == 0,
              $sformatf("%s: %0d done pulses, %0d of them stray, for %0d completed conversions",
                        scenario, dones, stray_dones, conversions));
        check(code_changes == 0, $sformatf("%s: code changed without done %0d times", scenario, code_changes));
        check_table(scenario);
        overlaps = 0;
        reset_strobes = 0;
        phire_late = 0;
        phire_alone = 0;
        phir_falls = 0;
        dones = 0;
        stray_dones = 0;
        code_changes = 0;
    endtask

    // Set the differential input
    task automatic set_input(input real vin);
        vinp = Vcm + 0.5 * vin;
        vinn = Vcm - 0.5 * vin;
    endtask

    // Give the ideal code of an input
    function automatic int ideal_code(input real vin);
        int found;
        found = $rtoi($floor((vin + Vref) / Lsb + 1e-9));
        if (found < 0)
            return 0;
        if (found > 2047)
            return 2047;
        return found;
    endfunction

    // Request a conversion for one clock
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Wait for done, a clock count at most
    task automatic wait_done(output bit seen_done);
        seen_done = 1'b0;
        for (int count = 0; count < Length + 8 && !seen_done; count++) begin
            @(negedge clk);
            seen_done = done === 1'b1;
        end
    endtask

    // Convert one input and compare with its ideal code
    task automatic convert(input real vin, input string label);
        bit seen_done;
        set_input(vin);
        pulse_start();
        wait_done(seen_done);
        check(seen_done, $sformatf("%s: no done for %0.6f V", label, vin));
        check(code == ideal_code(vin), $sformatf("%s: %0.6f V gave code %0d, ideal %0d", label, vin, code,
                                                  ideal_code(vin)));
        $display("%s: %0.6f V gave code %0d, ideal %0d", label, vin, code, ideal_code(vin));
        repeat (3) @(negedge clk);
    endtask

    // Wait until the expected slot reaches a count
    task automatic wait_slot(input int target);
        while (position != target)
            @(negedge clk);
    endtask

    // Check that every output rests at its idle level
    task automatic check_idle(input string scenario);
        check({phir, phire, mode, phi1, phi1e, phi2, phi2e, phic, done} === 9'b111000000,
              $sformatf("%s: outputs PHIR PHIRE MODE PHI1 PHI1E PHI2 PHI2E PHIC done are %b, not idle", scenario,
                        {phir, phire, mode, phi1, phi1e, phi2, phi2e, phic, done}));
    endtask

    int centres [] = '{0, 1, 2, 3, 64, 127, 128, 255, 511, 767, 1000, 1022, 1023, 1024, 1025, 1026,
                       1280, 1535, 1791, 1919, 1920, 2000, 2045, 2046, 2047};
    real records [] = '{-0.7, 0.0, 0.7, 0.8};
    int record_codes [] = '{128, 1024, 1920, 2047};
    logic [1:0] forced_pairs [] = '{2'b10, 2'b11, 2'b00};
    int forced_codes [] = '{1024, 2047, 0};

    initial begin : scenarios
        int random_seed, centre, count;
        bit seen_done;
        real vin;
        random_seed = 135;

        // Hold reset, then release it
        $display("sequencer bench: reset");
        set_input(0.0);
        repeat (4) @(negedge clk);
        check_idle("reset");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_idle("after reset");
        check_events("reset", 0, 0);

        // Convert inputs at code centres
        $display("sequencer bench: %0d code centres", centres.size() + 8);
        foreach (centres[index])
            convert((centres[index] + 0.5) * Lsb - Vref, $sformatf("centre %0d", centres[index]));
        for (int index = 0; index < 8; index++) begin
            centre = {$random(random_seed)} % 2048;
            convert((centre + 0.5) * Lsb - Vref, $sformatf("centre %0d", centre));
        end
        check_idle("after the code centres");
        check_events("code centres", centres.size() + 8, centres.size() + 8);

        // Convert the ideal records at -0.7, 0, +0.7 and +0.8 V
        $display("sequencer bench: ideal records");
        foreach (records[index]) begin
            convert(records[index], $sformatf("record %0.1f V", records[index]));
            check(code == record_codes[index], $sformatf("record %0.1f V: code %0d, not %0d", records[index],
                                                          code, record_codes[index]));
        end
        check_events("records", records.size(), records.size());

        // Convert beyond full scale, where the code clips
        $display("sequencer bench: beyond full scale");
        convert(-0.85, "beyond full scale");
        convert(0.85, "beyond full scale");
        check_events("beyond full scale", 2, 2);

        // Hold each latch pair through a whole conversion
        $display("sequencer bench: forced latch pairs");
        foreach (forced_pairs[index]) begin
            forced = forced_pairs[index];
            forcing = 1'b1;
            pulse_start();
            wait_done(seen_done);
            forcing = 1'b0;
            check(seen_done, $sformatf("pair %b: no done", forced_pairs[index]));
            check(code == forced_codes[index], $sformatf("pair %b held: code %0d, not %0d", forced_pairs[index], code,
                                                          forced_codes[index]));
            $display("pair %b held: code %0d, expected %0d", forced_pairs[index], code, forced_codes[index]);
            repeat (3) @(negedge clk);
        end
        check_events("forced latch pairs", forced_pairs.size(), forced_pairs.size());

        // Hold start high for back-to-back conversions
        $display("sequencer bench: start held high");
        set_input(-0.3);
        @(negedge clk) start = 1'b1;
        for (int index = 0; index < 4; index++) begin
            vin = -0.3 + 0.25 * index;
            wait_done(seen_done);
            check(seen_done, $sformatf("held start: no done for conversion %0d", index + 1));
            check(code == ideal_code(vin), $sformatf("held start: %0.6f V gave code %0d, ideal %0d", vin, code,
                                                      ideal_code(vin)));
            $display("held start: %0.6f V gave code %0d, ideal %0d", vin, code, ideal_code(vin));
            check(position == (index < 3 ? 0 : -1),
                  $sformatf("held start: after conversion %0d the sequencer is at slot %0d", index + 1, position));
            set_input(vin + 0.25);
            if (index == 2)
                start = 1'b0;
        end

        // Repeat start at done
        $display("sequencer bench: start at done");
        for (int index = 0; index < 2; index++) begin
            vin = 0.55 - 0.9 * index;
            set_input(vin);
            start = 1'b1;
            @(negedge clk) start = 1'b0;
            wait_done(seen_done);
            check(seen_done, $sformatf("start at done: no done for conversion %0d", index + 1));
            check(code == ideal_code(vin), $sformatf("start at done: %0.6f V gave code %0d, ideal %0d", vin, code,
                                                      ideal_code(vin)));
            $display("start at done: %0.6f V gave code %0d, ideal %0d", vin, code, ideal_code(vin));
        end
        repeat (3) @(negedge clk);
        check_idle("after back-to-back conversions");
        check_events("back-to-back conversions", 6, 6);

        // Reset in the middle of the incremental and cyclic cycles
        for (int index = 0; index < 2; index++) begin
            count = index == 0 ? 70 : 131;
            $display("sequencer bench: reset in cycle %0d", count);
            set_input(0.77);
            pulse_start();
            wait_slot(count * Slots + 5);
            #7.3 rst_n = 1'b0;
            #1 check_idle($sformatf("reset in cycle %0d", count));
            check(code == 0, $sformatf("reset in cycle %0d: code %0d, not 0", count, code));
            repeat (3) @(negedge clk);
            #3.1 rst_n = 1'b1;
            repeat (4) @(negedge clk);
            check_idle($sformatf("after reset in cycle %0d", count));
            convert(-0.41 + 0.2 * index, $sformatf("after reset in cycle %0d", count));
            check_events($sformatf("reset in cycle %0d", count), 1, 2);
        end

        // Restart in reset, in the incremental and in the cyclic cycles
        for (int index = 0; index < 3; index++) begin
            count = index == 0 ? 31 : index == 1 ? 60 * Slots + 3 : 132 * Slots + 9;
            $display("sequencer bench: start at slot %0d of a conversion", count);
            set_input(0.7);
            pulse_start();
            wait_slot(count);
            vin = 0.123 - 0.3 * index;
            set_input(vin);
            start = 1'b1;
            @(negedge clk) start = 1'b0;
            wait_done(seen_done);
            check(seen_done, $sformatf("start at slot %0d: no done", count));
            check(code == ideal_code(vin), $sformatf("start at slot %0d: %0.6f V gave code %0d, ideal %0d", count, vin,
                                                      code, ideal_code(vin)));
            $display("start at slot %0d: %0.6f V gave code %0d, ideal %0d", count, vin, code, ideal_code(vin));
            repeat (3) @(negedge clk);
            check_idle($sformatf("after start at slot %0d", count));
            check_events($sformatf("start at slot %0d", count), 1, count >= 2 * Slots ? 2 : 1);
        end

        $display("sequencer bench: %0d checks after %0d clocks", checks, clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
