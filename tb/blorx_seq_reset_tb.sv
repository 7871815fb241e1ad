// Reset test of the sequencer: no output may be unknown once RST_N is asserted.
`timescale 1ns / 1ps

module blorx_seq_reset_tb;

    // SCENARIOS
    // One instance for each scenario, so that each starts from power-up with every flop unknown.
    // Index digits: RST_N before its first assertion (X or 1), CLK in reset (running, stopped low,
    // stopped high, X), ASSAY in reset, TX_REQ in reset, TX_REQ after release (0, 1, X each).
    // ASSAY is unknown only in reset: it must be low when RST_N is released, and it is the input that
    // TX_EN follows at once. TX_REQ may stay unknown after release while ASSAY is low, because its
    // synchroniser runs on the gated clock.
    localparam int STARTS = 2, CLOCKS = 4, LEVELS = 3;
    localparam int N = STARTS * CLOCKS * LEVELS * LEVELS * LEVELS;
    localparam int RUNNING = 0, STOPPED_LOW = 1, STOPPED_HIGH = 2, CLOCK_UNKNOWN = 3;

    function automatic int start_of(input int s);
        return s % STARTS;
    endfunction

    function automatic int clock_of(input int s);
        return (s / STARTS) % CLOCKS;
    endfunction

    function automatic logic level(input int code);
        return code == 0 ? 1'b0 : code == 1 ? 1'b1 : 1'bx;
    endfunction

    function automatic logic assay_in_reset(input int s);
        return level((s / (STARTS * CLOCKS)) % LEVELS);
    endfunction

    function automatic logic request_in_reset(input int s);
        return level((s / (STARTS * CLOCKS * LEVELS)) % LEVELS);
    endfunction

    function automatic logic request_after(input int s);
        return level((s / (STARTS * CLOCKS * LEVELS * LEVELS)) % LEVELS);
    endfunction

    function automatic string describe(input int s);
        string clocks[CLOCKS] = '{"running", "stopped low", "stopped high", "unknown"};
        return $sformatf("RST_N from %s, CLK %s, ASSAY %b and TX_REQ %b in reset, TX_REQ %b after",
                         start_of(s) ? "1" : "X", clocks[clock_of(s)], assay_in_reset(s), request_in_reset(s),
                         request_after(s));
    endfunction

    // INSTANCES
    logic [N-1:0] clk, rst_n, assay, tx_req;
    wire  [N-1:0] pd, ena, tx_en, ready;

    for (genvar s = 0; s < N; s++) begin : scenario
        blorx_seq dut (
            .CLK   (clk[s]),
            .RST_N (rst_n[s]),
            .ASSAY (assay[s]),
            .TX_REQ(tx_req[s]),
            .PD    (pd[s]),
            .ENA   (ena[s]),
            .TX_EN (tx_en[s]),
            .READY (ready[s])
        );
    end

    // CLOCKS
    logic free = 0;
    bit   in_reset = 0, started = 0;  // started: every clock runs

    always #25 free = !free;

    always @(free, in_reset, started)
        for (int s = 0; s < N; s++)
            if (started || clock_of(s) == RUNNING) clk[s] = free;
            else if (!in_reset && clock_of(s) == CLOCK_UNKNOWN) clk[s] = free;
            else if (clock_of(s) == STOPPED_LOW) clk[s] = 1'b0;
            else if (clock_of(s) == STOPPED_HIGH) clk[s] = 1'b1;
            else clk[s] = 1'bx;

    // UNKNOWN OUTPUTS
    bit       armed = 0;
    bit [3:0] unknown[N];  // PD, ENA, TX_EN, READY seen unknown
    int       observations = 0;

    task automatic sweep;
        if (!armed) return;
        for (int s = 0; s < N; s++) begin
            unknown[s] |= {pd[s] !== 1'b0 && pd[s] !== 1'b1, ena[s] !== 1'b0 && ena[s] !== 1'b1,
                           tx_en[s] !== 1'b0 && tx_en[s] !== 1'b1, ready[s] !== 1'b0 && ready[s] !== 1'b1};
        end
        observations++;
    endtask

    always @(pd, ena, tx_en, ready, armed) #0.001 sweep;

    initial forever #5 sweep;

    // STIMULUS
    task automatic enter_reset;
        for (int s = 0; s < N; s++) begin
            rst_n[s]  = 1'b0;
            assay[s]  = assay_in_reset(s);
            tx_req[s] = request_in_reset(s);
        end
        in_reset = 1;
        started = 0;
    endtask

    task automatic leave_reset;
        for (int s = 0; s < N; s++) begin
            assay[s]  = 1'b0;
            tx_req[s] = request_after(s);
        end
        in_reset = 0;
        #10.7;
        rst_n = '1;
    endtask

    int total = 0;

    initial begin
        // power-up
        for (int s = 0; s < N; s++) begin
            rst_n[s]  = start_of(s) ? 1'b1 : 1'bx;
            assay[s]  = assay_in_reset(s);
            tx_req[s] = request_in_reset(s);
        end
        in_reset = 1;
        #20.3;
        enter_reset;
        armed = 1;
        #1000;
        leave_reset;
        #500;
        started = 1;

        // wake and fire, then reset again in the burst
        #1500;
        tx_req = '0;
        assay = '1;
        #200;
        tx_req = '1;
        #1000.3;
        if (tx_en !== '1) $fatal(1, "no burst running before the second reset: TX_EN %b", tx_en);
        enter_reset;
        #1000;
        leave_reset;
        #500;
        started = 1;
        #2000;

        for (int s = 0; s < N; s++) begin
            total += $countones(unknown[s]);
            if (unknown[s] != 0)
                $display("FAIL %s: unknown PD %b ENA %b TX_EN %b READY %b", describe(s), unknown[s][3],
                         unknown[s][2], unknown[s][1], unknown[s][0]);
        end
        $display("%0d scenarios, %0d sweeps of every output", N, observations);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
