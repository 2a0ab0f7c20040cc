// ----------------------------------------------------------------------------
// vaslo_model_tb.sv : threshold search, sine and DC runs of the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module vaslo_model_tb;

    localparam real PERIOD = 40.0;

    real        vin = 0.0;
    logic       ck = 1'b0;
    logic       rst_n = 1'b1;
    logic       tm = 1'b0;
    logic [3:0] sel = 4'd0;
    logic [3:0] d;

    vaslo_model dut (
        .vin   (vin),
        .ck    (ck),
        .rst_n (rst_n),
        .tm    (tm),
        .sel   (sel),
        .d     (d)
    );

    // ------------------------------------------------------------------------
    // Clock, reset, reads
    // ------------------------------------------------------------------------
    // CK rises at 20 ns and falls at 40 ns of every period, as in the
    // transistor testbenches. The code of cycle c is taken at the CK fall
    // that ends it and read 30 ns later.
    always begin
        #(PERIOD / 2) ck = 1'b1;
        #(PERIOD / 2) ck = 1'b0;
    end

    // Reset falls after time 0, because an asynchronous set that is low from
    // the start gives Verilator no edge, and the logic would then count its
    // wake-up before it offers a code.
    initial begin
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
    end

    logic [3:0] code [int];

    always @(negedge ck) begin
        int cycle;
        cycle = int'($realtime / PERIOD) - 1;
        #30 code[cycle] = d;
    end

    // Cycle c: VIN at 40c + 0.1 ns, SEL at its CK rise, 40c + 20.1 ns.
    task automatic cycle_at(input int c, input real level, input int pick);
        #(c * PERIOD + 0.1 - $realtime);
        vin = level;
        #20.0;
        sel = 4'(pick);
    endtask

    // ------------------------------------------------------------------------
    // Threshold search through TM, SEL and D0, noise off
    // ------------------------------------------------------------------------
    // The plan of benches/search.sp: two cycles reading SEL = 0 at VREFH and
    // VREFL, then rounds of 15 cycles, one a comparator, each halving the
    // bracket of span about the comparator's own tap.
    task automatic search(input int halvings, input real span, input real refl,
                          input real refh);
        real low  [1:15];
        real high [1:15];
        bit  moved_low  [1:15];
        bit  moved_high [1:15];
        int  first;
        int  ncycle;
        int  pick;
        int  errors;

        first  = 2;
        ncycle = first + 15 * halvings;
        errors = 0;
        for (int k = 1; k <= 15; k++) begin
            low[k]        = -span;
            high[k]       = span;
            moved_low[k]  = 0;
            moved_high[k] = 0;
        end
        tm = 1'b1;

        for (int c = 0; c <= ncycle + 1; c++) begin
            int done;
            done = c - 2;
            if (done >= 0) begin
                #(c * PERIOD + 0.05 - $realtime);
                pick = done < first ? 0 : (done - first) % 15 + 1;
                if (code[done][3:1] != 3'b000) begin
                    $display("Error: D[3:1] not 0 in test mode, cycle %0d", done);
                    errors++;
                end
                if (pick == 0) begin
                    if (code[done][0]) begin
                        $display("Error: SEL = 0 read 1, cycle %0d", done);
                        errors++;
                    end
                end else if (code[done][0]) begin
                    high[pick]       = (low[pick] + high[pick]) / 2.0;
                    moved_high[pick] = 1;
                end else begin
                    low[pick]       = (low[pick] + high[pick]) / 2.0;
                    moved_low[pick] = 1;
                end
            end
            if (c < ncycle) begin
                pick = c < first ? 0 : (c - first) % 15 + 1;
                if (c == 0)
                    cycle_at(c, refh, 0);
                else if (c == 1)
                    cycle_at(c, refl, 0);
                else
                    cycle_at(c, dut.tap[pick] + (low[pick] + high[pick]) / 2.0, pick);
            end
        end

        for (int k = 1; k <= 15; k++) begin
            if (!moved_low[k]) begin
                $display("Error: comparator %0d trips below its bracket", k);
                errors++;
            end
            if (!moved_high[k]) begin
                $display("Error: comparator %0d trips above its bracket", k);
                errors++;
            end
            $display("comparator %0d tap_v %.6f offset_mv %.4f", k, dut.tap[k],
                     1000.0 * (low[k] + high[k]) / 2.0);
        end
        if (errors == 0)
            $display("search_ok = 1");
        else
            $display("no figure: the search met an error");
    endtask

    // ------------------------------------------------------------------------
    // Sine, normal mode
    // ------------------------------------------------------------------------
    task automatic sine(input int samples, input int cycles, input real centre,
                        input real amplitude, input string path);
        int fd;

        tm = 1'b0;
        for (int c = 0; c < samples; c++)
            cycle_at(c, centre + amplitude * $sin(6.283185307179586 * cycles * c / samples), 0);
        #(samples * PERIOD + 31.0 - $realtime);

        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "cannot write %s", path);
        for (int c = 0; c < samples; c++)
            $fdisplay(fd, "%0d", code[c]);
        $fclose(fd);
        $display("samples = %0d", samples);
        $display("metastable = %0d", dut.metastable);
    endtask

    // ------------------------------------------------------------------------
    // DC level, one comparator read through test mode
    // ------------------------------------------------------------------------
    task automatic dc(input int pick, input real level, input int trials);
        int ones;

        tm = 1'b1;
        for (int c = 0; c < trials; c++)
            cycle_at(c, level, pick);
        #(trials * PERIOD + 31.0 - $realtime);

        ones = 0;
        for (int c = 0; c < trials; c++)
            ones += code[c][0];
        $display("ones = %0d", ones);
        $display("trials = %0d", trials);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        string mode;
        string path;
        int    halvings;
        int    samples;
        int    cycles;
        int    pick;
        int    trials;
        real   span;
        real   refl;
        real   refh;
        real   level;

        if (!$value$plusargs("refl=%f", refl)) refl = 0.9;
        if (!$value$plusargs("refh=%f", refh)) refh = 1.3;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=search|sine|dc");

        case (mode)
            "search": begin
                if (!$value$plusargs("halvings=%d", halvings)) halvings = 4;
                if (!$value$plusargs("span=%f", span)) span = 0.8e-3;
                search(halvings, span, refl, refh);
            end
            "sine": begin
                if (!$value$plusargs("samples=%d", samples)) samples = 4096;
                if (!$value$plusargs("cycles=%d", cycles)) cycles = 127;
                if (!$value$plusargs("out=%s", path)) $fatal(1, "sine needs +out=FILE");
                sine(samples, cycles, 1.1, 0.19, path);
            end
            "dc": begin
                if (!$value$plusargs("sel=%d", pick)) $fatal(1, "dc needs +sel=K");
                if (!$value$plusargs("level=%f", level)) $fatal(1, "dc needs +level=V");
                if (!$value$plusargs("trials=%d", trials)) trials = 100;
                dc(pick, level, trials);
            end
            default: $fatal(1, "unknown mode %s", mode);
        endcase
        $finish;
    end

endmodule
