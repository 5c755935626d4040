// ---------------------------------------------------------------------------
// model/ilft.sv   phase-domain model of the locked tripler
// ---------------------------------------------------------------------------
// Adler's equation for the oscillator pulled by the pair's third-harmonic
// current, as in Section V-A, equation (16), of C.-C. Wang, Z. Chen and
// P. Heydari, "W-Band Silicon-Based Frequency Synthesizers Using
// Injection-Locked and Harmonic Triplers", IEEE Trans. MTT, 2012.
//
//   i3         = third-harmonic current at pin_dbm, linear in dB between
//                table points and along the end segments outside them
//   f_free     = f_free[band] + push * (vcore - vcore0)
//   f_centre   = f_free + shift_ref * (i3 / i3(pin_ref))^2
//   half_width = kappa * i3 / amp[band]
//   d theta/dt = 2 pi (f_centre - 3 f_lo) - 2 pi half_width sin(theta)
//   f_out      = 3 f_lo + (d theta/dt) / (2 pi)
//
// theta is the output phase less three times the LO phase (rad, unwrapped).
// A detuning with |f_centre - 3 f_lo| <= half_width settles at
// theta = asin((f_centre - 3 f_lo) / half_width).

`timescale 1ps / 1fs

module ilft_model (
    input  logic       clk,
    input  logic       reset,
    input  real        step,           // s
    input  int         steps,          // RK4 steps a rising edge
    input  real        theta_reset,    // rad
    input  real        f_lo,           // Hz
    input  real        pin_dbm,        // dBm
    input  real        vcore,          // V
    input  logic [1:0] band,
    output real        theta,          // rad
    output real        f_out,          // Hz
    output real        f_centre,       // Hz
    output real        half_width,     // Hz
    output real        i3,             // A
    output logic       ready
);

    localparam real TWO_PI  = 6.283185307179586;
    localparam int  I3_MAX  = 32;
    localparam int  WORDS   = 4;

    // ------------------------------------------------------------ parameters
    string corner;
    real   free_hz   [0:3];
    real   amp_v     [0:3];
    bit    free_seen [0:3];
    bit    amp_seen  [0:3];
    real   i3_dbm    [0:I3_MAX-1];
    real   i3_db     [0:I3_MAX-1];
    int    i3_count;
    real   i3_ref;

    // vcore0, push, pin_ref, kappa, shift_ref, in this order
    real   scalar      [0:4];
    bit    scalar_seen [0:4];
    real   vcore0, push, pin_ref, kappa, shift_ref;

    // ------------------------------------------------------------ state
    real   cached_pin;
    bit    cached;
    real   phase, detune, pull, sine, k1, k2, k3, k4;

    // ------------------------------------------------------------ parsing
    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // a plain decimal number with optional exponent, nothing after it
    function automatic bit is_number(input string text);
        int k, digits, n;
        n = text.len();
        k = 0;
        digits = 0;
        if (k < n && (text[k] == "+" || text[k] == "-")) k++;
        while (k < n && is_digit(text[k])) begin k++; digits++; end
        if (k < n && text[k] == ".") begin
            k++;
            while (k < n && is_digit(text[k])) begin k++; digits++; end
        end
        if (digits == 0) return 0;
        if (k < n && (text[k] == "e" || text[k] == "E")) begin
            k++;
            if (k < n && (text[k] == "+" || text[k] == "-")) k++;
            digits = 0;
            while (k < n && is_digit(text[k])) begin k++; digits++; end
            if (digits == 0) return 0;
        end
        return k == n;
    endfunction

    // String methods are never called on an element of a string array,
    // because in Icarus 13 len() there gives the size of the array and
    // atoreal() crashes vvp. The element is copied or passed in first.
    function automatic real to_real(input string text);
        return text.atoreal();
    endfunction

    function automatic int scalar_index(input string key);
        // case on a string does not compare in Icarus 13
        if (key == "vcore0")    return 0;
        if (key == "push")      return 1;
        if (key == "pin_ref")   return 2;
        if (key == "kappa")     return 3;
        if (key == "shift_ref") return 4;
        return -1;
    endfunction

    task automatic load(input string path);
        string line, words [0:WORDS-1], where, key, field;
        int    fd, line_number, count, k, start, code, index;
        real   value, current, swap;
        bit    corner_seen;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "ilft_model: cannot open parameter file %s", path);
        line_number = 0;
        corner_seen = 0;
        i3_count = 0;
        for (k = 0; k < 4; k++) begin free_seen[k] = 0; amp_seen[k] = 0; end
        for (k = 0; k < 5; k++) scalar_seen[k] = 0;

        while ($fgets(line, fd) > 0) begin
            line_number++;
            where = $sformatf("%s:%0d", path, line_number);

            // words before any '#'
            count = 0;
            start = -1;
            for (k = 0; k <= line.len(); k++) begin
                // carriage return by code, because Icarus reads "\r" as a plain r
                if (k == line.len() || line[k] == "#" || line[k] == " " || line[k] == "\t"
                    || line[k] == "\n" || line[k] == 8'd13) begin
                    if (start >= 0) begin
                        if (count == WORDS)
                            $fatal(1, "ilft_model: %s: too many fields", where);
                        words[count] = line.substr(start, k - 1);
                        count++;
                        start = -1;
                    end
                    if (k < line.len() && line[k] == "#") break;
                end else if (start < 0) begin
                    start = k;
                end
            end
            if (count == 0) continue;
            key = words[0];

            if (key == "corner") begin
                if (count != 2) $fatal(1, "ilft_model: %s: expected 'corner NAME'", where);
                if (corner_seen) $fatal(1, "ilft_model: %s: corner given twice", where);
                corner = words[1];
                corner_seen = 1;

            end else if (key == "f_free" || key == "amp") begin
                field = words[1];
                if (count != 3 || field.len() != 1 || field[0] < "0" || field[0] > "3"
                    || !is_number(words[2]))
                    $fatal(1, "ilft_model: %s: expected '%s CODE VALUE' with CODE 0 to 3",
                           where, key);
                code = field[0] - "0";
                value = to_real(words[2]);
                if (value <= 0.0)
                    $fatal(1, "ilft_model: %s: %s of code %0d must be positive", where, key, code);
                if (key == "f_free") begin
                    if (free_seen[code]) $fatal(1, "ilft_model: %s: f_free %0d given twice", where, code);
                    free_hz[code] = value;
                    free_seen[code] = 1;
                end else begin
                    if (amp_seen[code]) $fatal(1, "ilft_model: %s: amp %0d given twice", where, code);
                    amp_v[code] = value;
                    amp_seen[code] = 1;
                end

            end else if (key == "i3") begin
                if (count != 3 || !is_number(words[1]) || !is_number(words[2]))
                    $fatal(1, "ilft_model: %s: expected 'i3 DBM AMPS'", where);
                if (i3_count == I3_MAX)
                    $fatal(1, "ilft_model: %s: more than %0d i3 points", where, I3_MAX);
                current = to_real(words[2]);
                if (current <= 0.0)
                    $fatal(1, "ilft_model: %s: i3 current must be positive", where);
                i3_dbm[i3_count] = to_real(words[1]);
                i3_db[i3_count] = 20.0 * $log10(current);
                i3_count++;

            end else if (scalar_index(key) >= 0) begin
                index = scalar_index(key);
                if (count != 2 || !is_number(words[1]))
                    $fatal(1, "ilft_model: %s: expected '%s VALUE'", where, key);
                if (scalar_seen[index]) $fatal(1, "ilft_model: %s: %s given twice", where, key);
                scalar[index] = to_real(words[1]);
                scalar_seen[index] = 1;

            end else begin
                $fatal(1, "ilft_model: %s: unknown key '%s'", where, key);
            end
        end
        $fclose(fd);

        // completeness
        if (!corner_seen) $fatal(1, "ilft_model: %s: no corner", path);
        for (k = 0; k < 4; k++) begin
            if (!free_seen[k]) $fatal(1, "ilft_model: %s: no f_free for code %0d", path, k);
            if (!amp_seen[k]) $fatal(1, "ilft_model: %s: no amp for code %0d", path, k);
        end
        if (!scalar_seen[0]) $fatal(1, "ilft_model: %s: no vcore0", path);
        if (!scalar_seen[1]) $fatal(1, "ilft_model: %s: no push", path);
        if (!scalar_seen[2]) $fatal(1, "ilft_model: %s: no pin_ref", path);
        if (!scalar_seen[3]) $fatal(1, "ilft_model: %s: no kappa", path);
        if (!scalar_seen[4]) $fatal(1, "ilft_model: %s: no shift_ref", path);
        if (i3_count < 2)
            $fatal(1, "ilft_model: %s: %0d i3 point(s), at least two are needed", path, i3_count);
        vcore0    = scalar[0];
        push      = scalar[1];
        pin_ref   = scalar[2];
        kappa     = scalar[3];
        shift_ref = scalar[4];
        if (kappa <= 0.0) $fatal(1, "ilft_model: %s: kappa must be positive", path);

        // i3 table in rising power
        for (k = 1; k < i3_count; k++)
            for (index = k; index > 0 && i3_dbm[index - 1] > i3_dbm[index]; index--) begin
                swap = i3_dbm[index]; i3_dbm[index] = i3_dbm[index - 1]; i3_dbm[index - 1] = swap;
                swap = i3_db[index];  i3_db[index]  = i3_db[index - 1];  i3_db[index - 1]  = swap;
            end
        for (k = 1; k < i3_count; k++)
            if (i3_dbm[k] == i3_dbm[k - 1])
                $fatal(1, "ilft_model: %s: two i3 points at %g dBm", path, i3_dbm[k]);

        // pin_ref must be a table power, so that shift_ref refers to a measured current
        index = -1;
        for (k = 0; k < i3_count; k++)
            if (i3_dbm[k] == pin_ref) index = k;
        if (index < 0) $fatal(1, "ilft_model: %s: pin_ref %g dBm is not an i3 power", path, pin_ref);
        i3_ref = 10.0 ** (i3_db[index] / 20.0);
    endtask

    // ------------------------------------------------------------ equations
    function automatic real i3_at(input real pin);
        int  k;
        real slope;
        k = 0;
        while (k < i3_count - 2 && pin > i3_dbm[k + 1]) k++;
        slope = (i3_db[k + 1] - i3_db[k]) / (i3_dbm[k + 1] - i3_dbm[k]);
        return 10.0 ** ((i3_db[k] + slope * (pin - i3_dbm[k])) / 20.0);
    endfunction

    // ------------------------------------------------------------ start-up
    initial begin
        string path;
        ready = 0;
        cached = 0;
        theta = 0.0;
        f_out = 0.0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "ilft_model: no parameter file, give +params=FILE");
        load(path);
        sine = 0.0;
        ready = 1;
    end

    // ------------------------------------------------------------ operating point
    always @(pin_dbm, vcore, band, ready) begin
        if (ready) begin
            if ($isunknown(band)) $fatal(1, "ilft_model: band is %b", band);
            if (!cached || pin_dbm != cached_pin) begin
                i3 = i3_at(pin_dbm);
                cached_pin = pin_dbm;
                cached = 1;
            end
            f_centre = free_hz[band] + push * (vcore - vcore0) + shift_ref * (i3 / i3_ref) ** 2;
            half_width = kappa * i3 / amp_v[band];
            pull = TWO_PI * half_width;
        end
    end

    // ------------------------------------------------------------ integration
    // steps RK4 steps of length step at each rising edge of clk, with the
    // inputs held. In Icarus a port update costs more than the arithmetic of
    // a whole RK4 step, and a $sin call over half as much, so the steps run
    // on a local copy of theta and the sine at the end of a step is kept for
    // the next one.
    always @(posedge clk) begin
        if (!ready) $fatal(1, "ilft_model: clocked before the parameters were loaded");
        if (steps < 1 || !(step > 0.0))
            $fatal(1, "ilft_model: %0d steps of %g s a clock", steps, step);
        detune = TWO_PI * (f_centre - 3.0 * f_lo);
        if (reset) begin
            phase = theta_reset;
            sine = $sin(phase);
        end else begin
            repeat (steps) begin
                k1 = detune - pull * sine;
                k2 = detune - pull * $sin(phase + 0.5 * step * k1);
                k3 = detune - pull * $sin(phase + 0.5 * step * k2);
                k4 = detune - pull * $sin(phase + step * k3);
                phase = phase + step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
                sine = $sin(phase);
            end
        end
        theta = phase;
        f_out = 3.0 * f_lo + (detune - pull * sine) / TWO_PI;
    end

endmodule
