// Standard tone into the receiver model: the 21 MHz tone at the pins, the 20 MHz LO, IF samples to a file.
`timescale 1ns / 1ps

module blorx_rx_tone_tb;

    localparam real PI = 3.14159265358979;

    real amplitude = 10e-6;  // V peak, differential at the pins
    real stop_us = 1.5;
    integer code = 3;
    string samples_file = "samples.txt";

    real rf, if_out;
    logic lop, g1, g0, pd, ena;
    integer handle;

    blorx_rx_model dut (.rf(rf), .lop(lop), .g1(g1), .g0(g0), .pd(pd), .ena(ena), .if_out(if_out));

    // TONE AND LO
    // Both change between the model's steps, so it never samples them on an edge.
    initial begin
        rf = 0.0;
        lop = 1'b1;
        #0.125;
        forever begin
            rf = amplitude * $sin(2.0 * PI * 21.0e6 * $realtime * 1e-9);
            lop = ($realtime - 50.0 * $floor($realtime / 50.0)) < 25.0;
            #0.125;
        end
    end

    // RUN
    initial begin
        if ($value$plusargs("amplitude=%f", amplitude)) ;
        if ($value$plusargs("stop_us=%f", stop_us)) ;
        if ($value$plusargs("code=%d", code)) ;
        if ($value$plusargs("samples=%s", samples_file)) ;
        if (code < 0 || code > 3) $fatal(1, "blorx_rx_tone_tb: code %0d is not a VGA step", code);
        {g1, g0} = code[1:0];
        pd = 1'b0;
        ena = 1'b0;

        handle = $fopen(samples_file, "w");
        if (handle == 0) $fatal(1, "blorx_rx_tone_tb: cannot write %s", samples_file);
        $fdisplay(handle, "time if rf");
        #0.2;
        while ($realtime < stop_us * 1e3) begin
            $fdisplay(handle, "%.6e %.9e %.9e", $realtime * 1e-9, if_out, rf);
            #0.25;
        end
        $fclose(handle);
        $finish;
    end

endmodule
