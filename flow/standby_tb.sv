// Power-down of the routed sequencer, ASSAY low and CLK running, recorded for the power estimate.
`timescale 1ns / 1ps

module standby_tb;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic ASSAY = 1'b0;
    logic TX_REQ = 1'b0;
    wire  PD, ENA, TX_EN, READY;
    string vcd;

    blorx_seq dut (.*);

    always #25 CLK = !CLK;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");

        #10 RST_N = 1'b0;
        #100 RST_N = 1'b1;

        // record 200 cycles once reset has settled
        #1015;
        $dumpfile(vcd);
        $dumpvars(2, dut);
        #10000;
        $dumpflush;

        if (PD !== 1'b1 || ENA !== 1'b1 || TX_EN !== 1'b0 || READY !== 1'b0) begin
            $display("standby state wrong: PD=%b ENA=%b TX_EN=%b READY=%b", PD, ENA, TX_EN, READY);
            $fatal(1);
        end
        $display("standby recorded");
        $finish;
    end

endmodule
