// Real-number model of the BLORX receive chain, with its parameters taken from the block simulations.
`timescale 1ns / 1ps

module blorx_rx_model (
    input  real  rf,      // RFP - RFN at the pins, volts
    input  logic lop,     // LO: 1 while LOP is high (20 MHz square)
    input  logic g1, g0,  // VGA step, 11 is maximum gain
    input  logic pd,      // power-down, high is off
    input  logic ena,     // isolation and precharge, high while the transmitter fires and at wake-up
    output real  if_out   // IFP - IFN, volts
);

    localparam real STEP = 0.25e-9;  // s
    localparam real PI = 3.14159265358979;
    localparam integer MAX_ENTRIES = 64;

    // PARAMETERS
    real lna_gain;        // pins to LNA output, V/V at 21 MHz
    real lna_noise;       // input-referred density at the pins, V/rtHz
    real lna_tau;         // input coupling, s
    real lna_tau_ena;     // input coupling with the gates held at their bias, s
    real lna_limit;       // V
    real vga_gain [0:3];  // by code {g1, g0}, V/V at 21 MHz
    real vga_tau;         // VGA input coupling, s
    real vga_iso;         // VGA input transfer with ENA high over ENA low
    real vga_limit;       // V
    real mixer_iso;       // mixer input transfer with ENA high over ENA low
    real mixer_tau;       // mixer input coupling, s
    real mixer_gain;      // conversion gain below the IF pole, V/V
    real if_pole;         // Hz
    real mixer_limit;     // V
    real wake_tau;        // s

    // PARAMETER FILE
    string entry_names [0:MAX_ENTRIES-1];
    real entry_values [0:MAX_ENTRIES-1];
    integer entry_count = 0;
    string params_file;

    function automatic string strip_comment(input string line);
        for (int index = 0; index < line.len(); index++)
            if (line[index] == "#") return line.substr(0, index - 1);
        return line;
    endfunction

    task automatic read_params(input string path);
        integer handle, fields, number;
        string line, name, word, extra, tail;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "blorx_rx_model: cannot open the parameter file %s", path);
        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            line = strip_comment(line);
            fields = $sscanf(line, "%s %s %s", name, word, extra);
            if (fields <= 0) continue;
            if (fields != 2) $fatal(1, "blorx_rx_model: %s, line %0d: expected 'name value': %s", path, number, line);
            if ($sscanf(word, "%f%s", value, tail) != 1)
                $fatal(1, "blorx_rx_model: %s, line %0d: not a number: %s", path, number, word);
            for (int index = 0; index < entry_count; index++)
                if (entry_names[index] == name) $fatal(1, "blorx_rx_model: %s, line %0d: %s is given twice", path, number, name);
            if (entry_count == MAX_ENTRIES) $fatal(1, "blorx_rx_model: %s holds more than %0d entries", path, MAX_ENTRIES);
            entry_names[entry_count] = name;
            entry_values[entry_count] = value;
            entry_count++;
        end
        $fclose(handle);
    endtask

    function automatic real param(input string name);
        for (int index = 0; index < entry_count; index++)
            if (entry_names[index] == name) return entry_values[index];
        $fatal(1, "blorx_rx_model: %s has no parameter %s", params_file, name);
        return 0.0;
    endfunction

    // NOISE SOURCE
    integer seed = 1;
    bit noise_on = 1;

    function automatic real uniform();
        return ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // SETUP
    real noise_rms, lna_step, lna_step_ena, vga_step, mixer_step, if_step, wake_step;
    integer plusarg;

    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "blorx_rx_model: no +params=FILE");
        if ($value$plusargs("seed=%d", plusarg)) seed = plusarg;
        if ($value$plusargs("noise=%d", plusarg)) noise_on = plusarg != 0;
        read_params(params_file);

        lna_gain = param("lna_gain");
        lna_noise = param("lna_noise");
        lna_tau = param("lna_tau");
        lna_tau_ena = param("lna_tau_ena");
        lna_limit = param("lna_limit");
        vga_gain[0] = param("vga_gain_00");
        vga_gain[1] = param("vga_gain_01");
        vga_gain[2] = param("vga_gain_10");
        vga_gain[3] = param("vga_gain_11");
        vga_tau = param("vga_tau");
        vga_iso = param("vga_iso");
        vga_limit = param("vga_limit");
        mixer_iso = param("mixer_iso");
        mixer_tau = param("mixer_tau");
        mixer_gain = param("mixer_gain");
        if_pole = param("if_pole");
        mixer_limit = param("mixer_limit");
        wake_tau = param("wake_tau");

        // White noise of density en sampled every STEP has an rms of en * sqrt(1 / (2 STEP)).
        noise_rms = noise_on ? lna_noise * $sqrt(1.0 / (2.0 * STEP)) : 0.0;
        lna_step = 1.0 - $exp(-STEP / lna_tau);
        lna_step_ena = 1.0 - $exp(-STEP / lna_tau_ena);
        vga_step = 1.0 - $exp(-STEP / vga_tau);
        mixer_step = 1.0 - $exp(-STEP / mixer_tau);
        if_step = 1.0 - $exp(-2.0 * PI * if_pole * STEP);
        wake_step = 1.0 - $exp(-STEP / wake_tau);
    end

    // STATE
    real lna_coupling = 0.0;    // pins to LNA gates, the input level held on the coupling capacitors
    real vga_coupling = 0.0;    // LNA output to VGA gates
    real mixer_coupling = 0.0;  // VGA output to mixer gates
    real if_state = 0.0;        // IF pole
    real wake = 1.0;            // bias settled, 0 to 1; the chain starts from its operating point
    real lna_in, lna_out, vga_in, vga_out, mixer_in, mixer_out;

    initial if_out = 0.0;

    always #(STEP * 1e9) begin
        // LNA
        lna_in = rf + noise_rms * gaussian();
        lna_coupling += (lna_in - lna_coupling) * (ena ? lna_step_ena : lna_step);
        lna_out = lna_limit * $tanh(lna_gain * (lna_in - lna_coupling) / lna_limit);

        // VGA INPUT COUPLING AND ISOLATION
        // With ENA high the gates are shorted to their bias, so the coupling capacitors charge
        // to the LNA output and release it as an offset that decays with vga_tau.
        if (ena) begin
            vga_in = vga_iso * lna_out;
            vga_coupling = lna_out;
        end else begin
            vga_coupling += (lna_out - vga_coupling) * vga_step;
            vga_in = lna_out - vga_coupling;
        end

        // VGA
        vga_out = vga_limit * $tanh(vga_gain[{g1, g0}] * vga_in / vga_limit);

        // MIXER INPUT, SHORTED WHILE ENA IS HIGH
        mixer_in = ena ? mixer_iso * vga_out : vga_out;
        mixer_coupling += (mixer_in - mixer_coupling) * mixer_step;

        // MIXER AND IF POLE
        // A square LO of +-1 has a fundamental of 4/pi, and each side band takes half of it.
        // While ENA is high both switch pairs are held on, so the IF carries nothing.
        mixer_out = ena ? 0.0 : mixer_gain * PI / 2.0 * (lop ? 1.0 : -1.0) * (mixer_in - mixer_coupling);
        if_state += (mixer_out - if_state) * if_step;

        // POWER-DOWN AND WAKE-UP
        if (pd) begin
            wake = 0.0;
            lna_coupling = lna_in;
            vga_coupling = 0.0;
            mixer_coupling = 0.0;
            if_state = 0.0;
        end else begin
            wake += (1.0 - wake) * wake_step;
        end

        if_out = wake * mixer_limit * $tanh(if_state / mixer_limit);
    end

endmodule
