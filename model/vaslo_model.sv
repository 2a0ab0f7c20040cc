// ----------------------------------------------------------------------------
// vaslo_model.sv : real-number model of the VASLO converter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module vaslo_model (
    input  real         vin,
    input  logic        ck,
    input  logic        rst_n,
    input  logic        tm,
    input  logic [3:0]  sel,
    output logic [3:0]  d
);

    // ------------------------------------------------------------------------
    // Parameters, from this corner's block runs
    // ------------------------------------------------------------------------
    real tap     [1:15];    // V_k, ladder tap voltages (V)
    real offset  [1:15];    // V_os,k, in-place offsets (V)
    real draw    [1:15];    // mismatch draw of each comparator (V)
    real sigma_noise;       // input-referred noise (V rms)
    real tau;               // regeneration time constant (s)
    real t0;                // delay extrapolated to 1 V at VIN (s)
    real period;            // conversion period (s)
    real deadline;          // CK rise to the last t that the register takes (s)
    real window;            // metastable half-width at VIN (V)
    bit  noise_on;

    // ------------------------------------------------------------------------
    // Gaussian source
    // ------------------------------------------------------------------------
    // A 64-bit xorshift with a fixed seed, so every run repeats exactly.
    longint unsigned state = 64'h5eed_0f_7a51_0000;

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Lines read "name index value"; indexed names are tap and offset, and
    // lines starting with # are comments.
    task automatic load(input string path);
        int    fd;
        int    index;
        real   value;
        string line;
        string name;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
        while ($fgets(line, fd) != 0) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %d %f", name, index, value) != 3)
                $fatal(1, "%s: unreadable line: %s", path, line);
            case (name)
                "tap":         tap[index] = value;
                "offset":      offset[index] = value;
                "sigma_noise": sigma_noise = value;
                "tau":         tau = value;
                "t0":          t0 = value;
                "period":      period = value;
                "deadline":    deadline = value;
                default:       ;
            endcase
        end
        $fclose(fd);
        if (deadline <= t0 || deadline > period / 2.0)
            $fatal(1, "%s: deadline %g s outside t0 to half the period", path, deadline);
        window = 1.0 * $exp(-(deadline - t0) / tau);
    endtask

    // Offset draws of one mismatch sample, with their own seed.
    task automatic mismatch(input real sigma, input longint unsigned seed);
        state = seed ^ 64'h9e37_79b9_7f4a_7c15;
        for (int k = 1; k <= 15; k++)
            draw[k] = sigma * gauss();
    endtask

    // Plusargs: +params=FILE, +noise=1, +mismatch=SIGMA_V +seed=N.
    initial begin
        string           path;
        real             sigma;
        longint unsigned seed;

        for (int k = 1; k <= 15; k++) begin
            tap[k]    = 0.0;
            offset[k] = 0.0;
            draw[k]   = 0.0;
        end
        sigma_noise = 0.0;
        tau         = 1.0;
        t0          = 0.0;
        period      = 40e-9;
        deadline    = 0.0;
        noise_on    = 0;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
        load(path);
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
        if ($value$plusargs("mismatch=%f", sigma)) begin
            if (!$value$plusargs("seed=%d", seed)) $fatal(1, "+mismatch needs +seed");
            mismatch(sigma, seed);
        end
    end

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------
    // Comparator k decides at CK rise on VIN - V_k - V_os,k plus its draw and
    // noise. Inside the metastable window it is still unresolved at the
    // deadline, when the ones counter must have it, and reads either way.
    logic [15:1] t;
    int          metastable = 0;

    always @(posedge ck) begin
        for (int k = 1; k <= 15; k++) begin
            real overdrive;
            overdrive = vin - tap[k] - offset[k] - draw[k];
            if (noise_on) overdrive = overdrive + sigma_noise * gauss();
            if (overdrive < window && overdrive > -window) begin
                t[k] <= uniform() > 0.5;
                metastable++;
            end else begin
                t[k] <= overdrive > 0.0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Logic, the product's own RTL
    // ------------------------------------------------------------------------
    vaslo_logic logic_i (
        .t     (t),
        .tm    (tm),
        .sel   (sel),
        .ck    (ck),
        .rst_n (rst_n),
        .pd    (1'b0),
        .d     (d),
        .rdy   (),
        .wake  ()
    );

endmodule
