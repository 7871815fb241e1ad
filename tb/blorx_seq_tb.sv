// Self-checking bench of the sequencer's output rules at its default counts.
`timescale 1ns / 1ps

module blorx_seq_tb;

    localparam int T_LEAD = 10, T_TAIL = 40, T_SETTLE = 280, T_WAKE = 400, T_RECOVER = 200;
    localparam int SYNC = 2;  // synchroniser stages on ASSAY and TX_REQ

    logic CLK = 0, RST_N = 1, ASSAY = 0, TX_REQ = 0;
    logic PD, ENA, TX_EN, READY;
    int   checks = 0, failures = 0;
    int   lengths[5] = '{1, 9, 10, 11, 200};

    blorx_seq dut (.*);

    always #25 CLK = !CLK;

    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t ns: %s (PD=%b ENA=%b TX_EN=%b READY=%b)", $time, what, PD, ENA, TX_EN, READY);
        end
    endtask

    // TX_EN must never be high without ENA, at any instant
    always @(TX_EN or ENA) #0.001 if (TX_EN === 1'b1 && ENA !== 1'b1) check("TX_EN high without ENA", 0);

    task automatic cycles(input int n);
        repeat (n) @(negedge CLK);
    endtask

    // WAKE
    task automatic wake;
        int ena_high = 0, ready_low = 0;
        ASSAY = 1;
        cycles(SYNC + 1);
        check("PD falls three edges after ASSAY", PD == 0);
        while (ENA && ena_high < 2 * T_SETTLE) begin
            ena_high++;
            @(negedge CLK);
        end
        check($sformatf("ENA held %0d cycles after PD falls, wanted %0d", ena_high, T_SETTLE - 1), ena_high == T_SETTLE - 1);
        ready_low = ena_high;
        while (!READY && ready_low < 2 * T_WAKE) begin
            ready_low++;
            @(negedge CLK);
        end
        check($sformatf("READY %0d cycles after PD falls, wanted %0d", ready_low, T_WAKE - 1), ready_low == T_WAKE - 1);
    endtask

    // BURST OF N CLOCKS
    task automatic burst(input int n);
        int ena_high = 0, tx_high = 0, ready_low = 0, k = 0;
        check("idle before burst", ENA == 0 && READY == 1 && TX_EN == 0);
        TX_REQ = 1;
        for (k = 0; k < n + T_RECOVER + T_TAIL + 5; k++) begin
            @(negedge CLK);
            if (k == n - 1) TX_REQ = 0;
            ena_high += ENA;
            tx_high += TX_EN;
            ready_low += !READY;
            if (TX_EN) check("TX_EN only within the synchroniser delay of TX_REQ", TX_REQ || k < n + SYNC);
        end
        check($sformatf("TX_REQ of %0d clocks: TX_EN %0d cycles, wanted %0d", n, tx_high, n > T_LEAD ? n - T_LEAD : 0),
               tx_high == (n > T_LEAD ? n - T_LEAD : 0));
        check($sformatf("TX_REQ of %0d clocks: ENA %0d cycles, wanted %0d", n, ena_high, n + T_TAIL), ena_high == n + T_TAIL);
        check($sformatf("TX_REQ of %0d clocks: READY low %0d cycles, wanted %0d", n, ready_low, n + T_RECOVER),
               ready_low == n + T_RECOVER);
        check("idle after burst", ENA == 0 && READY == 1 && TX_EN == 0 && PD == 0);
    endtask

    // RESET OR ASSAY DROP IN A BURST
    task automatic cut_burst(input bit by_reset);
        TX_REQ = 1;
        cycles(T_LEAD + 5);
        check("burst running", TX_EN == 1 && ENA == 1);
        #10;
        if (by_reset) RST_N = 0;
        else ASSAY = 0;
        #1;
        check(by_reset ? "reset ends TX_EN at once" : "ASSAY drop ends TX_EN at once", TX_EN == 0);
        check(by_reset ? "reset leaves ENA high" : "ASSAY drop leaves ENA high", ENA == 1);
        if (by_reset) check("reset state", PD === 1 && ENA === 1 && TX_EN === 0 && READY === 0);
        cycles(3);
        check("ENA still high and PD high", ENA == 1 && PD == 1 && TX_EN == 0 && READY == 0);
        TX_REQ = 0;
        cycles(T_TAIL + 5);
        check("ENA stays high in power-down", ENA == 1 && PD == 1);
        RST_N = 1;
        ASSAY = 0;
        cycles(2);
    endtask

    // A REQUEST HELD ACROSS A SHORT ASSAY DROP
    task automatic held_request;
        int tx_high = 0;
        TX_REQ = 1;
        cycles(T_LEAD + 5);
        check("held request: burst running", TX_EN == 1);
        ASSAY = 0;
        #40 ASSAY = 1;
        cycles(T_SETTLE + 20);
        for (int k = 0; k < 40; k++) begin
            tx_high += TX_EN;
            @(negedge CLK);
        end
        check($sformatf("held request: TX_EN %0d cycles after the drop, wanted 0", tx_high), tx_high == 0);
        TX_REQ = 0;
        cycles(2 * T_WAKE);
        burst(20);
    endtask

    initial begin
        #0.5 RST_N = 0;
        #0.5;
        check("reset state", PD === 1 && ENA === 1 && TX_EN === 0 && READY === 0);
        cycles(3);
        RST_N = 1;
        cycles(3);
        check("PD high while ASSAY is low", PD == 1 && ENA == 1 && TX_EN == 0 && READY == 0);
        check("clock gated while ASSAY is low", dut.gclk === 1'b0);

        TX_REQ = 1;
        cycles(T_LEAD + 5);
        check("no TX_EN in power-down", TX_EN == 0);
        TX_REQ = 0;
        cycles(2);

        wake;
        foreach (lengths[i]) begin
            cycles(20);
            burst(lengths[i]);
        end

        cut_burst(1);
        wake;
        cycles(20);
        cut_burst(0);
        wake;
        cycles(20);
        burst(11);
        cycles(20);
        held_request;

        $display("sequencer bench: %0d checks", checks);
        $display("%0d passed, %0d failed", checks - failures, failures);
        // $finish leaves the exit status at 0, so failures end the run through $fatal
        if (failures != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

    initial begin
        #10ms;
        $display("FAIL time-out");
        $display("0 passed, 1 failed");
        $fatal(1, "sequencer bench timed out");
    end

endmodule
