// Power-up, precharge and isolation timing of the BLORX receiver around each excitation.
`timescale 1ns / 1ps

module blorx_seq #(
    parameter int T_LEAD    = 10,   // 0.5 us at 20 MHz, TX_REQ rise to TX_EN rise
    parameter int T_TAIL    = 40,   // 2 us, ENA held after the burst
    parameter int T_SETTLE  = 280,  // 14 us, ENA held after PD falls
    parameter int T_WAKE    = 400,  // 20 us, PD fall to READY
    parameter int T_RECOVER = 200   // 10 us, burst end to READY
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic ASSAY,
    input  logic TX_REQ,
    output logic PD,
    output logic ENA,
    output logic TX_EN,
    output logic READY
);

    // One timer runs from PD falling and one from the end of a burst, each compared with both of
    // its counts, so that few registers leak in power-down.
    localparam int T_AWAKE = T_WAKE > T_SETTLE ? T_WAKE : T_SETTLE;
    localparam int T_QUIET = T_RECOVER > T_TAIL ? T_RECOVER : T_TAIL;
    localparam int WA = $clog2(T_AWAKE + 1);
    localparam int WQ = $clog2(T_QUIET + 1);
    localparam int WL = $clog2(T_LEAD + 1);

    // ASSAY SYNCHRONISER, ON THE FREE CLOCK
    logic assay_meta, assay_s;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            assay_meta <= 1'b0;
            assay_s    <= 1'b0;
        end else begin
            assay_meta <= ASSAY;
            assay_s    <= assay_meta;
        end
    end

    // CLOCK GATE
    // The gate stays open until PD has been registered, so that the state reaches power-down
    // before the clock stops.
    logic pd_q, gclk;

    sg13g2_slgcp_1 clock_gate (
        .CLK (CLK),
        .GATE(assay_s || !pd_q),
        .SCE (1'b0),
        .GCLK(gclk)
    );

    // TX_REQ SYNCHRONISER, ON THE GATED CLOCK
    logic req_meta, req_s;

    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            req_meta <= 1'b0;
            req_s    <= 1'b0;
        end else begin
            req_meta <= TX_REQ;
            req_s    <= req_meta;
        end
    end

    // NEXT STATE
    logic          ena_q, tx_en_q, ready_q, req_q, armed_q;
    logic [WA-1:0] awake_q, awake_d;
    logic [WQ-1:0] quiet_q, quiet_d;
    logic [WL-1:0] lead_q, lead_d;
    logic          pd_d, armed_d, tx_en_d, burst_end;

    always_comb begin
        pd_d = !assay_s;

        awake_d = pd_d ? '0 : (awake_q < WA'(T_AWAKE)) ? awake_q + 1'b1 : awake_q;

        // A request counts only once TX_REQ has been seen low since PD fell, so that a request
        // held across a dropped ASSAY or a reset never fires the transmitter again on its own.
        armed_d = !pd_d && (armed_q || !req_s);
        lead_d  = (pd_d || !req_s || !armed_q) ? '0 : (lead_q < WL'(T_LEAD)) ? lead_q + 1'b1 : lead_q;

        // TX_EN needs T_LEAD whole cycles of TX_REQ before the edge that raises it
        tx_en_d = req_s && !pd_d && (lead_q >= WL'(T_LEAD));

        // the burst timer restarts on every TX_REQ fall and on every TX_EN fall, and stands
        // expired in power-down as after reset
        burst_end = (req_q && !req_s) || (tx_en_q && !tx_en_d);
        quiet_d   = pd_d ? WQ'(T_QUIET) : burst_end ? '0 : (quiet_q < WQ'(T_QUIET)) ? quiet_q + 1'b1 : quiet_q;
    end

    // STATE
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            pd_q    <= 1'b1;
            ena_q   <= 1'b1;
            tx_en_q <= 1'b0;
            ready_q <= 1'b0;
            req_q   <= 1'b0;
            armed_q <= 1'b0;
            awake_q <= '0;
            lead_q  <= '0;
            quiet_q <= WQ'(T_QUIET);
        end else begin
            pd_q    <= pd_d;
            req_q   <= req_s;
            armed_q <= armed_d;
            awake_q <= awake_d;
            lead_q  <= lead_d;
            quiet_q <= quiet_d;
            tx_en_q <= tx_en_d;
            ena_q   <= pd_d || (awake_d < WA'(T_SETTLE)) || req_s || tx_en_d || (quiet_d < WQ'(T_TAIL));
            ready_q <= !pd_d && (awake_d >= WA'(T_WAKE)) && (awake_d >= WA'(T_SETTLE)) && !req_s && !tx_en_d
                       && (quiet_d >= WQ'(T_RECOVER)) && (quiet_d >= WQ'(T_TAIL));
        end
    end

    // OUTPUTS
    assign PD    = pd_q;
    assign ENA   = ena_q;
    assign TX_EN = tx_en_q && ASSAY;  // a dropped ASSAY ends the burst at once
    assign READY = ready_q;

endmodule
