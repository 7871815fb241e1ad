// Self-checking bench of the sequencer around the real-number model of the receiver.
`timescale 1ns / 1ps

module blorx_seq_model_tb;

    localparam int T_LEAD = 10, T_TAIL = 40, T_SETTLE = 280, T_WAKE = 400, T_RECOVER = 200;
    localparam int SYNC = 2;  // synchroniser stages on ASSAY and TX_REQ

    localparam real TWO_PI = 6.283185307179586;
    localparam real F_RF   = 0.021;  // GHz
    localparam real TONE   = 10e-6;  // V peak, differential at the pins
    localparam real BURST  = 0.1;    // V peak, 200 mVpp
    localparam int  WINDOW = 1000;   // 1 ns samples: one IF cycle, 21 burst cycles
    localparam int  STRIDE = 100;    // windows every 0.1 us
    localparam real READY_DB = 1.0;

    logic CLK = 0, RST_N = 1, ASSAY = 0, TX_REQ = 0;
    logic PD, ENA, TX_EN, READY;
    logic lop = 0;
    real  rf = 0.0, if_out;

    blorx_seq dut (.*);

    blorx_rx_model chain (
        .rf    (rf),
        .lop   (lop),
        .g1    (1'b1),
        .g0    (1'b1),
        .pd    (PD),
        .ena   (ENA),
        .if_out(if_out)
    );

    always #25 CLK = !CLK;

    // The LO has its own source, so its edges are offset from CLK.
    initial #7.3 forever #25 lop = !lop;

    // TONE AND GATED BURST AT THE PINS
    // After TX_EN falls the burst rings down as the probe does (Q = 40, tau = 2Q/omega), so READY is
    // judged against the same tail as the recovery row.
    localparam real RF_STEP = 0.25;  // ns
    localparam real RING_TAU = 2.0 * 40 / (TWO_PI * F_RF);
    real envelope = 0.0;

    initial begin
        #0.125;
        forever begin
            envelope = TX_EN === 1'b1 ? BURST : envelope * $exp(-RF_STEP / RING_TAU);
            rf = (TONE + envelope) * $sin(TWO_PI * F_RF * $realtime);
            #(RF_STEP);
        end
    end

    // CHECK BOOKKEEPING
    int  checks = 0, failures = 0, printed = 0;
    bit  armed = 0;             // set after the first reset
    real settled = 0.0;         // IF amplitude with ENA low in steady state, 0 until measured
    real worst_burst_db = -1000.0, worst_ready_db = 0.0;

    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            if (printed < 60) begin
                printed++;
                $display("FAIL %0.1f ns: %s (PD=%b ENA=%b TX_EN=%b READY=%b)", $realtime, what, PD, ENA, TX_EN,
                         READY);
            end
        end
    endtask

    // OUTPUT RULES AT EVERY INSTANT
    // Icarus reads $isunknown of a concatenation as unknown, so the outputs are reduced instead.
    function automatic bit known(input logic [3:0] outputs);
        return (^outputs) !== 1'bx;
    endfunction

    always @(PD, ENA, TX_EN, READY, armed)
        if (armed) begin
            #0.001;
            check("outputs known", known({PD, ENA, TX_EN, READY}));
            if (TX_EN !== 1'b0) check("TX_EN high without ENA", ENA === 1'b1);
        end

    // SLIDING ONE-CYCLE DFT AND RMS
    // The IF is read at 1 MHz and the pins at 21 MHz over the same 1 us window, both exact whole cycles.
    // The burst check compares the whole band of both, so that no frequency of the burst can pass
    // the IF unseen.
    real cos_if[WINDOW], sin_if[WINDOW], cos_rf[WINDOW], sin_rf[WINDOW];
    real if_history[WINDOW], rf_history[WINDOW];
    bit  burst_history[WINDOW], ena_history[WINDOW];
    real if_re = 0, if_im = 0, rf_re = 0, rf_im = 0, if_squares = 0, rf_squares = 0;
    int  burst_samples = 0, ena_samples = 0, sample = 0;
    int  burst_windows = 0, ready_windows = 0, all_burst_windows = 0, all_ready_windows = 0;
    bit  ready_before = 0;

    initial
        for (int k = 0; k < WINDOW; k++) begin
            cos_if[k] = $cos(TWO_PI * k / WINDOW);
            sin_if[k] = $sin(TWO_PI * k / WINDOW);
            cos_rf[k] = $cos(TWO_PI * 21 * k / WINDOW);
            sin_rf[k] = $sin(TWO_PI * 21 * k / WINDOW);
        end

    function automatic real if_amplitude();
        return 2.0 / WINDOW * $sqrt(if_re * if_re + if_im * if_im);
    endfunction

    function automatic real db(input real ratio);
        return ratio > 0.0 ? 20.0 * $log10(ratio) : -1000.0;
    endfunction

    task automatic take_sample;
        int  k;
        bit  burst_at_end, burst_at_start, ready_now;
        real ratio, ratio_db;
        k = sample % WINDOW;

        if (sample >= WINDOW) begin
            if_re -= if_history[k] * cos_if[k];
            if_im -= if_history[k] * sin_if[k];
            rf_re -= rf_history[k] * cos_rf[k];
            rf_im -= rf_history[k] * sin_rf[k];
            if_squares -= if_history[k] * if_history[k];
            rf_squares -= rf_history[k] * rf_history[k];
            burst_samples -= burst_history[k];
            ena_samples -= ena_history[k];
        end
        burst_at_start = sample >= WINDOW ? burst_history[(sample + 1) % WINDOW] : 1'b1;

        burst_at_end = TX_EN === 1'b1;
        if_history[k] = if_out;
        rf_history[k] = rf;
        burst_history[k] = burst_at_end;
        ena_history[k] = ENA === 1'b1;
        if_re += if_out * cos_if[k];
        if_im += if_out * sin_if[k];
        rf_re += rf * cos_rf[k];
        rf_im += rf * sin_rf[k];
        if_squares += if_out * if_out;
        rf_squares += rf * rf;
        burst_samples += burst_at_end;
        ena_samples += ENA === 1'b1;
        sample++;
        if (sample < WINDOW) return;

        // No gain in a burst: windows inside ENA that hold a whole burst, with the start of its ring,
        // or lie inside one. A window that holds only part of a short burst is left out because its
        // 21 MHz content is too small to divide by.
        if (armed && ena_samples == WINDOW && burst_samples > 0 && sample % STRIDE == 0
            && (burst_samples == WINDOW || (!burst_at_start && !burst_at_end))) begin
            ratio = rf_squares > 0.0 ? $sqrt((if_squares > 0.0 ? if_squares : 0.0) / rf_squares) : 1.0e9;
            ratio_db = db(ratio);
            if (ratio_db > worst_burst_db) worst_burst_db = ratio_db;
            burst_windows++;
            all_burst_windows++;
            check($sformatf("IF over pins, RMS over the whole band, %0.1f dB in a burst window, wanted below 0 dB", ratio_db), ratio < 1.0);
        end

        // READY only on a settled IF: every window that ends with READY high, and the one that ends at its rise
        ready_now = READY === 1'b1;
        if (armed && settled > 0.0 && ready_now && (sample % STRIDE == 0 || !ready_before)) begin
            ratio_db = db(if_amplitude() / settled);
            if ($abs(ratio_db) > $abs(worst_ready_db)) worst_ready_db = ratio_db;
            ready_windows++;
            all_ready_windows++;
            check($sformatf("IF %0.2f dB from settled with READY high, wanted within %0.1f dB", ratio_db, READY_DB),
                  $abs(ratio_db) <= READY_DB);
        end
        ready_before = ready_now;
    endtask

    initial begin
        #0.5;
        forever begin
            take_sample;
            #1;
        end
    end

    // CYCLE COUNTERS
    int tx_en_cycles = 0, ena_cycles = 0, ready_low_cycles = 0;

    always @(negedge CLK) begin
        tx_en_cycles += TX_EN === 1'b1;
        ena_cycles += ENA === 1'b1;
        ready_low_cycles += READY !== 1'b1;
    end

    task automatic clear_counts;
        tx_en_cycles = 0;
        ena_cycles = 0;
        ready_low_cycles = 0;
        burst_windows = 0;
        ready_windows = 0;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(negedge CLK);
    endtask

    task automatic await_ready(input string what, input int limit);
        int waited = 0;
        while (READY !== 1'b1 && waited < limit) begin
            @(negedge CLK);
            waited++;
        end
        check($sformatf("%s: READY within %0d cycles", what, limit), READY === 1'b1);
    endtask

    // A burst's own windows and the READY windows after it must have run.
    task automatic windows_ran(input string what);
        if (tx_en_cycles > 0) check($sformatf("%s: burst windows evaluated", what), burst_windows > 0);
        cycles(25);
        check($sformatf("%s: READY windows evaluated", what), ready_windows > 0);
    endtask

    // CASES
    task automatic wake(input string what);
        clear_counts;
        ASSAY = 1;
        cycles(SYNC + 1);
        await_ready(what, T_WAKE + 10);
        windows_ran(what);
    endtask

    task automatic burst(input int n);
        string what;
        what = $sformatf("TX_REQ of %0d clocks", n);
        check({what, ": idle before"}, READY === 1'b1 && ENA === 1'b0);
        clear_counts;
        TX_REQ = 1;
        cycles(n);
        TX_REQ = 0;
        cycles(SYNC + 1);
        await_ready(what, T_RECOVER + 10);
        check($sformatf("%s: TX_EN %0d cycles, wanted %0d", what, tx_en_cycles, n > T_LEAD ? n - T_LEAD : 0),
              tx_en_cycles == (n > T_LEAD ? n - T_LEAD : 0));
        check($sformatf("%s: ENA %0d cycles, wanted at least %0d", what, ena_cycles, n + T_TAIL),
              ena_cycles >= n + T_TAIL);
        check($sformatf("%s: READY low %0d cycles, wanted at least %0d", what, ready_low_cycles, n + T_RECOVER),
              ready_low_cycles >= n + T_RECOVER);
        windows_ran(what);
    endtask

    task automatic burst_pair(input int n, input int gap);
        string what;
        what = $sformatf("bursts of %0d clocks %0d clocks apart", n, gap);
        clear_counts;
        TX_REQ = 1;
        cycles(n);
        TX_REQ = 0;
        cycles(gap);
        check({what, ": READY low between"}, READY === 1'b0);
        TX_REQ = 1;
        cycles(n);
        TX_REQ = 0;
        cycles(SYNC + 1);
        await_ready(what, T_RECOVER + 10);
        check($sformatf("%s: TX_EN %0d cycles, wanted %0d", what, tx_en_cycles, 2 * (n - T_LEAD)),
              tx_en_cycles == 2 * (n - T_LEAD));
        windows_ran(what);
    endtask

    task automatic train(input int pulses, input int n, input int period);
        string what;
        what = $sformatf("train of %0d bursts of %0d clocks every %0d", pulses, n, period);
        clear_counts;
        repeat (pulses) begin
            TX_REQ = 1;
            cycles(n);
            TX_REQ = 0;
            cycles(period - n);
        end
        await_ready(what, T_RECOVER + SYNC + 10);
        check($sformatf("%s: TX_EN %0d cycles, wanted %0d", what, tx_en_cycles, pulses * (n - T_LEAD)),
              tx_en_cycles == pulses * (n - T_LEAD));
        windows_ran(what);
    endtask

    // TX_REQ edges between clock edges, from a source that does not know CLK
    task automatic unaligned_burst(input real rise, input real high);
        string what;
        int    wanted;
        what = $sformatf("TX_REQ of %0.1f ns from %0.1f ns after a rising CLK", high, rise);
        wanted = int'(high / 50.0) - T_LEAD;
        clear_counts;
        @(posedge CLK);
        #(rise) TX_REQ = 1;
        #(high) TX_REQ = 0;
        cycles(SYNC + 1);
        await_ready(what, T_RECOVER + 10);
        check($sformatf("%s: TX_EN %0d cycles, wanted %0d +-1", what, tx_en_cycles, wanted),
              tx_en_cycles >= wanted - 1 && tx_en_cycles <= wanted + 1);
        windows_ran(what);
    endtask

    task automatic runt_request;
        string what;
        what = "TX_REQ pulse of 20 ns between clock edges";
        clear_counts;
        @(posedge CLK);
        #3 TX_REQ = 1;
        #20 TX_REQ = 0;
        cycles(T_LEAD + SYNC + 5);
        check({what, ": no TX_EN"}, tx_en_cycles == 0);
        await_ready(what, T_RECOVER + SYNC + 10);
        windows_ran(what);
    endtask

    // RST_N or ASSAY dropped in a burst, then woken again
    task automatic cut_burst(input bit by_reset, input int hold);
        string what;
        what = by_reset ? "RST_N in a burst" : "ASSAY drop in a burst";
        clear_counts;
        TX_REQ = 1;
        cycles(T_LEAD + 40);
        check({what, ": burst running"}, TX_EN === 1'b1);
        #10;
        if (by_reset) RST_N = 0;
        else ASSAY = 0;
        #1;
        check({what, ": TX_EN ends at once"}, TX_EN === 1'b0);
        check({what, ": ENA stays high"}, ENA === 1'b1);
        cycles(SYNC + 2);
        check({what, ": PD high, READY low"}, PD === 1'b1 && READY === 1'b0);
        TX_REQ = 0;
        cycles(hold);
        check({what, ": ENA high in power-down"}, ENA === 1'b1 && PD === 1'b1 && TX_EN === 1'b0);
        check({what, ": burst windows evaluated"}, burst_windows > 0);
        RST_N = 1;
        cycles(5);
        wake({what, ", woken again"});
    endtask

    task automatic assay_glitch(input int low);
        string what;
        what = $sformatf("ASSAY low for %0d clocks", low);
        clear_counts;
        ASSAY = 0;
        cycles(low);
        ASSAY = 1;
        cycles(SYNC + 2);
        check({what, ": READY dropped"}, READY === 1'b0);
        await_ready(what, T_WAKE + SYNC + 10);
        windows_ran(what);
    endtask

    // REFERENCE AND SEQUENCE
    real reference[3];

    initial begin
        // settled IF from a long wake with ENA low, before any check
        #0.5 RST_N = 0;
        cycles(3);
        RST_N = 1;
        cycles(3);
        ASSAY = 1;
        cycles(T_WAKE + 600);
        for (int i = 0; i < 3; i++) begin
            reference[i] = if_amplitude();
            cycles(20);
        end
        settled = reference[2];
        $display("settled IF %0.4g V, %0.2f dB over the tone", settled, db(settled / TONE));
        armed = 1;
        check("settled: ENA low, READY high", ENA === 1'b0 && READY === 1'b1);
        check("settled: IF steady within 0.05 dB",
              $abs(db(reference[0] / settled)) < 0.05 && $abs(db(reference[1] / settled)) < 0.05);
        check("settled: IF at least 20 dB over the tone", db(settled / TONE) >= 20.0);

        // power-up sequence with every check live
        RST_N = 0;
        ASSAY = 0;
        cycles(3);
        check("reset state", PD === 1'b1 && ENA === 1'b1 && TX_EN === 1'b0 && READY === 1'b0);
        RST_N = 1;
        cycles(20);
        wake("wake from reset");

        burst(1);
        cycles(20);
        burst(9);
        cycles(20);
        burst(10);
        cycles(20);
        burst(11);
        cycles(20);
        burst(200);
        cycles(20);
        burst(600);

        cycles(20);
        burst_pair(200, 5);
        cycles(20);
        burst_pair(100, 30);
        cycles(20);
        burst_pair(100, 120);
        cycles(20);
        train(4, 40, 200);

        cycles(20);
        runt_request;
        cycles(20);
        unaligned_burst(13.7, 10_021.3);
        cycles(20);
        unaligned_burst(41.9, 2_987.6);

        // request held through power-down and wake
        cycles(20);
        clear_counts;
        ASSAY = 0;
        cycles(SYNC + 20);
        TX_REQ = 1;
        cycles(T_LEAD + 20);
        check("TX_REQ in power-down: no TX_EN", tx_en_cycles == 0 && PD === 1'b1);
        ASSAY = 1;
        cycles(150);
        TX_REQ = 0;
        cycles(SYNC + 1);
        await_ready("TX_REQ held through wake", T_WAKE + T_RECOVER);
        windows_ran("TX_REQ held through wake");

        // burst inside T_SETTLE, before READY
        cycles(20);
        ASSAY = 0;
        cycles(100);
        clear_counts;
        ASSAY = 1;
        cycles(SYNC + 100);
        TX_REQ = 1;
        cycles(60);
        TX_REQ = 0;
        cycles(SYNC + 1);
        await_ready("burst in T_SETTLE", T_WAKE);
        windows_ran("burst in T_SETTLE");

        cycles(20);
        cut_burst(1, 50);
        cycles(20);
        cut_burst(0, 200);
        cycles(20);
        assay_glitch(3);

        cycles(20);
        $display("burst windows %0d, worst IF over burst %0.2f dB", all_burst_windows, worst_burst_db);
        $display("READY windows %0d, worst %0.3f dB from settled", all_ready_windows, worst_ready_db);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #3ms;
        $display("FAIL time-out at %0.1f ns with %0d checks and %0d failures", $realtime, checks, failures);
        $fatal(1, "sequencer model bench timed out");
    end

endmodule
