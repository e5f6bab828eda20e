module cavrin_tb;

    // A matched 3 dB pad has S11 = S22 = 0 and S21 = s = 10^(-3/20), which gives
    // z11 = z22 = 50 (1 + s^2)/(1 - s^2) and z21 = 100 s/(1 - s^2). Its noise
    // factor at 290 K is 1/s^2.
    localparam real S = $pow(10.0, -3.0 / 20.0);
    localparam real PAD_Z11 = 50.0 * (1.0 + S * S) / (1.0 - S * S);
    localparam real PAD_Z21 = 100.0 * S / (1.0 - S * S);
    localparam real PAD_F = 1.0 / (S * S);

    // the pad's parameters, shared by the instances built on it
`define PAD_PROTECTION \
        .PROT_Z11_RE(PAD_Z11), .PROT_Z11_IM(0.0), \
        .PROT_Z21_RE(PAD_Z21), .PROT_Z21_IM(0.0), \
        .PROT_Z22_RE(PAD_Z11), .PROT_Z22_IM(0.0), \
        .PROT_F(PAD_F),
`define PAD_STAGES \
        .LNA_HI_ZIN_RE(50.0), .LNA_HI_ZIN_IM(0.0), \
        .LNA_HI_AV_RE(1.0), .LNA_HI_AV_IM(0.0), \
        .LNA_HI_ZOUT_RE(50.0), .LNA_HI_ZOUT_IM(0.0), \
        .LNA_HI_F(1.0), \
        .LNA_LO_ZIN_RE(50.0), .LNA_LO_ZIN_IM(0.0), \
        .LNA_LO_AV_RE(10.0), .LNA_LO_AV_IM(0.0), \
        .LNA_LO_ZOUT_RE(50.0), .LNA_LO_ZOUT_IM(0.0), \
        .LNA_LO_F(2.0), \
        .LNA_HI_TIN_RE(0.0), .LNA_HI_TIN_IM(0.0), \
        .LNA_HI_TOUT_RE(0.0), .LNA_HI_TOUT_IM(0.0), \
        .LNA_LO_TIN_RE(0.0), .LNA_LO_TIN_IM(0.0), \
        .LNA_LO_TOUT_RE(0.0), .LNA_LO_TOUT_IM(0.0), \
        .BUF_YDD_RE(0.0), .BUF_YDD_IM(0.0), \
        .BUF_ZIN_RE(1.0e9), .BUF_ZIN_IM(0.0), \
        .BUF_AV_RE(2.0), .BUF_AV_IM(0.0), \
        .BUF_ZOUT_RE(50.0), .BUF_ZOUT_IM(0.0), \
        .BUF_HI_F(1.0), .BUF_LO_F(3.0), \
        .P1DB_HI_DBM(-10.0), .P1DB_LO_DBM(0.0)

    localparam real DB = 0.01;
    localparam real OHM = 0.01;
    localparam real SMALL = 1.0e-6;

    logic gain_hi;
    real rfin;

    real pad_rfout, pad_gain, pad_s11, pad_nf, pad_zin_re, pad_zin_im, pad_il;
    real load_rfout, load_gain, load_s11, load_nf, load_zin_re, load_zin_im, load_il;
    real shunt_rfout, shunt_gain, shunt_s11, shunt_nf, shunt_zin_re, shunt_zin_im, shunt_il;

    // pad with a plain stage (high range) or a noisy one (low range)
    cavrin #(
        `PAD_PROTECTION
        `PAD_STAGES
    ) pad (
        .gain_hi, .rfin,
        .rfout(pad_rfout), .gain_db(pad_gain), .s11_db(pad_s11), .nf_db(pad_nf),
        .zin_re(pad_zin_re), .zin_im(pad_zin_im), .prot_il_db(pad_il)
    );

    // the same into a 200 ohm load
    cavrin #(
        .RL(200.0),
        `PAD_PROTECTION
        `PAD_STAGES
    ) load (
        .gain_hi, .rfin,
        .rfout(load_rfout), .gain_db(load_gain), .s11_db(load_s11), .nf_db(load_nf),
        .zin_re(load_zin_re), .zin_im(load_zin_im), .prot_il_db(load_il)
    );

    // lossless shunt of -j100 ohm, complex amplifier and buffer input
    cavrin #(
        .PROT_Z11_RE(0.0), .PROT_Z11_IM(-100.0),
        .PROT_Z21_RE(0.0), .PROT_Z21_IM(-100.0),
        .PROT_Z22_RE(0.0), .PROT_Z22_IM(-100.0),
        .PROT_F(1.0),
        .LNA_HI_ZIN_RE(50.0), .LNA_HI_ZIN_IM(0.0),
        .LNA_HI_AV_RE(-8.0), .LNA_HI_AV_IM(6.0),
        .LNA_HI_ZOUT_RE(50.0), .LNA_HI_ZOUT_IM(0.0),
        .LNA_HI_F(2.0),
        .LNA_LO_ZIN_RE(40.0), .LNA_LO_ZIN_IM(20.0),
        .LNA_LO_AV_RE(1.0), .LNA_LO_AV_IM(0.0),
        .LNA_LO_ZOUT_RE(50.0), .LNA_LO_ZOUT_IM(0.0),
        .LNA_LO_F(1.0),
        .LNA_HI_TIN_RE(0.0), .LNA_HI_TIN_IM(0.0),
        .LNA_HI_TOUT_RE(0.0), .LNA_HI_TOUT_IM(0.0),
        .LNA_LO_TIN_RE(0.0), .LNA_LO_TIN_IM(0.0),
        .LNA_LO_TOUT_RE(0.0), .LNA_LO_TOUT_IM(0.0),
        .BUF_YDD_RE(0.0), .BUF_YDD_IM(0.0),
        .BUF_ZIN_RE(50.0), .BUF_ZIN_IM(-50.0),
        .BUF_AV_RE(2.0), .BUF_AV_IM(0.0),
        .BUF_ZOUT_RE(50.0), .BUF_ZOUT_IM(0.0),
        .BUF_HI_F(11.0), .BUF_LO_F(1.0),
        .P1DB_HI_DBM(-10.0), .P1DB_LO_DBM(0.0)
    ) shunt (
        .gain_hi, .rfin,
        .rfout(shunt_rfout), .gain_db(shunt_gain), .s11_db(shunt_s11), .nf_db(shunt_nf),
        .zin_re(shunt_zin_re), .zin_im(shunt_zin_im), .prot_il_db(shunt_il)
    );

    // the pad again, with the buffer's supply current coupled into the stage
    real supply_rfout, supply_gain, supply_s11, supply_nf, supply_zin_re, supply_zin_im, supply_il;

    cavrin #(
        `PAD_PROTECTION
        .LNA_HI_ZIN_RE(50.0), .LNA_HI_ZIN_IM(0.0),
        .LNA_HI_AV_RE(1.0), .LNA_HI_AV_IM(0.0),
        .LNA_HI_ZOUT_RE(50.0), .LNA_HI_ZOUT_IM(0.0),
        .LNA_HI_F(1.0),
        .LNA_HI_TIN_RE(0.0), .LNA_HI_TIN_IM(0.0),
        .LNA_HI_TOUT_RE(-10.0), .LNA_HI_TOUT_IM(0.0),
        .LNA_LO_ZIN_RE(50.0), .LNA_LO_ZIN_IM(0.0),
        .LNA_LO_AV_RE(1.0), .LNA_LO_AV_IM(0.0),
        .LNA_LO_ZOUT_RE(50.0), .LNA_LO_ZOUT_IM(0.0),
        .LNA_LO_F(1.0),
        .LNA_LO_TIN_RE(5.0), .LNA_LO_TIN_IM(0.0),
        .LNA_LO_TOUT_RE(0.0), .LNA_LO_TOUT_IM(0.0),
        .BUF_ZIN_RE(1.0e9), .BUF_ZIN_IM(0.0),
        .BUF_AV_RE(2.0), .BUF_AV_IM(0.0),
        .BUF_ZOUT_RE(50.0), .BUF_ZOUT_IM(0.0),
        .BUF_YDD_RE(0.01), .BUF_YDD_IM(0.0),
        .BUF_HI_F(1.0), .BUF_LO_F(1.0),
        .P1DB_HI_DBM(-10.0), .P1DB_LO_DBM(0.0)
    ) supply (
        .gain_hi, .rfin,
        .rfout(supply_rfout), .gain_db(supply_gain), .s11_db(supply_s11), .nf_db(supply_nf),
        .zin_re(supply_zin_re), .zin_im(supply_zin_im), .prot_il_db(supply_il)
    );

    int checks = 0;
    int errors = 0;

    function automatic bit is_nan(input real value);
        logic [63:0] bits;
        bits = $realtobits(value);
        return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
    endfunction

    function automatic real db20(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    task automatic check(input string what, input real got, want, tolerance);
        checks++;
        if (is_nan(got)) begin
            errors++;
            $display("FAIL %s: NaN, expected %f", what, want);
        end else if (!(got >= want - tolerance && got <= want + tolerance)) begin
            errors++;
            $display("FAIL %s: %f, expected %f within %f", what, got, want, tolerance);
        end
    endtask

    task automatic check_below(input string what, input real got, limit);
        checks++;
        if (is_nan(got) || !(got <= limit)) begin
            errors++;
            $display("FAIL %s: %f, expected at most %f", what, got, limit);
        end
    endtask

    task automatic check_nan(input string what, input real got);
        checks++;
        if (!is_nan(got)) begin
            errors++;
            $display("FAIL %s: %f, expected NaN", what, got);
        end
    endtask

    // High range. The pad gives Hp = s and Zp = 50, the 50 ohm stage takes
    // half of it, and the buffer doubles and halves into RL, so S21 = s
    // (-3 dB). F = 1/s^2 (3 dB) with a noiseless stage and buffer. Into
    // 200 ohm S21 = 2 sqrt(50/200) s 1/2 2 (200/250) = 0.8 s (-4.938 dB) and
    // the amplitude gain to RL is 1.6 s.
    // The shunt gives Hp = 0.8 - j0.4 and Zp = 40 - j20, so G1 = 1. The
    // 50 ohm stage takes 50/(90 - j20), |S21|^2 = 4 (4/17) 100 = 1600/17
    // (19.737 dB), Zc = 40 - j20 and |S11|^2 = 500/8500 (-12.304 dB).
    // G2 = 100 (2500/8500) |(100 - j50)/(50 - j50)|^2 (40/50) = 1000/17 and
    // F = 1 + 1 + 10/G2 = 2.17 (3.365 dB). Its insertion loss is
    // -10 log10(16/17) = 0.263 dB.
    task automatic expect_high;
        check("pad gain, high", pad_gain, -3.0, DB);
        check("pad nf, high", pad_nf, 3.0, DB);
        check_below("pad s11, high", pad_s11, -60.0);
        check("pad zin re, high", pad_zin_re, 50.0, OHM);
        check("pad zin im, high", pad_zin_im, 0.0, OHM);
        check("pad insertion loss, high", pad_il, 3.0, DB);
        check("pad rfout, high", db20(pad_rfout / rfin), -3.0, DB);

        check("load gain, high", load_gain, -4.938, DB);
        check("load nf, high", load_nf, 3.0, DB);
        check("load rfout, high", db20(load_rfout / rfin), db20(1.6 * S), DB);

        check("shunt gain, high", shunt_gain, 19.737, DB);
        check("shunt nf, high", shunt_nf, 3.365, DB);
        check("shunt s11, high", shunt_s11, -12.304, DB);
        check("shunt zin re, high", shunt_zin_re, 40.0, OHM);
        check("shunt zin im, high", shunt_zin_im, -20.0, OHM);
        check("shunt insertion loss, high", shunt_il, 0.263, DB);
        check("shunt rfout, high", db20(shunt_rfout / rfin), 19.737, DB);

        check("supply gain, high", supply_gain, -3.0 + 0.915, DB);
        check_below("supply s11, high", supply_s11, -60.0);
        check("supply nf, high", supply_nf, 3.0, DB);
    endtask

    // The supply instance: in the high range the buffer draws 0.01 S of the
    // 0.5 V stage output from VDD, which moves the output by -10 ohm a
    // current, so the loop is 1 - 0.1 and S21 rises by 20 log10(1/0.9)
    // (0.915 dB) with the input left matched. In the low range 5 ohm to the
    // input takes 0.025 of its 0.5 V, so the stage presents
    // 50 (0.475/0.525) = 45.24 ohm, the pad turns it into 47.555 ohm
    // (S11 -32.02 dB) and S21 stays at -3 dB.
    // Low range. Av = 10 lifts the pad's S21 by 20 dB (17 dB, 15.062 dB into
    // 200 ohm). G1 = s^2 and G2 = |10/2|^2 = 25, so F = 1/s^2 + (2 - 1)/s^2
    // + (3 - 1)/(25 s^2) = 2.08/s^2 (6.181 dB).
    // The shunt's stage of 40 + j20 is the conjugate of Zp, so Zc = 50 and
    // S21 = 2 (0.8 - j0.4)(0.5 + j0.25) = 1 (0 dB), and with nothing noisy
    // behind a lossless network F = 1.
    task automatic expect_low;
        check("pad gain, low", pad_gain, 17.0, DB);
        check("pad nf, low", pad_nf, 6.181, DB);
        check_below("pad s11, low", pad_s11, -60.0);
        check("pad zin re, low", pad_zin_re, 50.0, OHM);
        check("pad zin im, low", pad_zin_im, 0.0, OHM);
        check("pad insertion loss, low", pad_il, 3.0, DB);
        check("pad rfout, low", db20(pad_rfout / rfin), 17.0, DB);

        check("load gain, low", load_gain, 15.062, DB);
        check("load nf, low", load_nf, 6.181, DB);
        check("load rfout, low", db20(load_rfout / rfin), db20(16.0 * S), DB);

        check("shunt gain, low", shunt_gain, 0.0, DB);
        check("shunt nf, low", shunt_nf, 0.0, DB);
        check_below("shunt s11, low", shunt_s11, -60.0);
        check("shunt zin re, low", shunt_zin_re, 50.0, OHM);
        check("shunt zin im, low", shunt_zin_im, 0.0, OHM);
        check("shunt insertion loss, low", shunt_il, 0.263, DB);
        check("shunt rfout, low", db20(shunt_rfout / rfin), 0.0, DB);

        check("supply gain, low", supply_gain, -3.0, DB);
        check("supply s11, low", supply_s11, -32.021, DB);
        check("supply zin re, low", supply_zin_re, 47.555, OHM);
    endtask

    // The input amplitude at P1dB is sqrt(2 RS P): 0.1 V at -10 dBm (high
    // range) and 0.3162 V at 0 dBm (low range).
    task automatic expect_compression(input string where, input real a1);
        real small_gain, small_load, gain, last_gain, last_out;

        rfin = SMALL;
        #1;
        small_gain = db20(pad_rfout / rfin);
        small_load = db20(load_rfout / rfin);

        rfin = a1;
        #1;
        check({where, " pad compression at P1dB"}, db20(pad_rfout / rfin), small_gain - 1.0, DB);
        check({where, " load compression at P1dB"}, db20(load_rfout / rfin), small_load - 1.0, DB);

        rfin = -a1;
        #1;
        check({where, " pad compression, negative input"}, db20(-pad_rfout / -rfin), small_gain - 1.0, DB);

        last_out = 0.0;
        last_gain = small_gain;
        for (int step = 1; step <= 100; step++) begin
            rfin = a1 * step / 100.0;
            #1;
            gain = db20(pad_rfout / rfin);
            checks++;
            if (is_nan(pad_rfout) || !(pad_rfout > last_out) || !(gain <= last_gain)) begin
                errors++;
                $display("FAIL %s compression curve at %f V: %f V out, %f dB", where, rfin, pad_rfout, gain);
            end
            last_out = pad_rfout;
            last_gain = gain;
        end

        rfin = SMALL;
        #1;
    endtask

    task automatic expect_unknown(input string state);
        check_nan({"pad rfout, ", state}, pad_rfout);
        check_nan({"pad gain, ", state}, pad_gain);
        check_nan({"pad s11, ", state}, pad_s11);
        check_nan({"pad nf, ", state}, pad_nf);
        check_nan({"pad zin re, ", state}, pad_zin_re);
        check_nan({"pad zin im, ", state}, pad_zin_im);
        check_nan({"pad insertion loss, ", state}, pad_il);
        check_nan({"load rfout, ", state}, load_rfout);
        check_nan({"load gain, ", state}, load_gain);
        check_nan({"load s11, ", state}, load_s11);
        check_nan({"load nf, ", state}, load_nf);
        check_nan({"load zin re, ", state}, load_zin_re);
        check_nan({"load zin im, ", state}, load_zin_im);
        check_nan({"load insertion loss, ", state}, load_il);
        check_nan({"shunt rfout, ", state}, shunt_rfout);
        check_nan({"shunt gain, ", state}, shunt_gain);
        check_nan({"shunt s11, ", state}, shunt_s11);
        check_nan({"shunt nf, ", state}, shunt_nf);
        check_nan({"shunt zin re, ", state}, shunt_zin_re);
        check_nan({"shunt zin im, ", state}, shunt_zin_im);
        check_nan({"shunt insertion loss, ", state}, shunt_il);
        check_nan({"supply rfout, ", state}, supply_rfout);
        check_nan({"supply gain, ", state}, supply_gain);
        check_nan({"supply s11, ", state}, supply_s11);
        check_nan({"supply nf, ", state}, supply_nf);
    endtask

    initial begin
        rfin = SMALL;

        // both range directions
        gain_hi = 1'b1;
        #1 expect_high;
        gain_hi = 1'b0;
        #1 expect_low;
        gain_hi = 1'b1;
        #1 expect_high;

        // compression point and curve
        expect_compression("high", 0.1);
        gain_hi = 1'b0;
        #1 expect_compression("low", 0.316228);

        // unknown and floating range pin, then back
        gain_hi = 1'bx;
        #1 expect_unknown("x");
        gain_hi = 1'bz;
        #1 expect_unknown("z");
        gain_hi = 1'b1;
        #1 expect_high;
        gain_hi = 1'bx;
        #1 expect_unknown("x");
        gain_hi = 1'b0;
        #1 expect_low;

        if (errors != 0)
            $fatal(1, "cavrin_tb: %0d of %0d checks failed", errors, checks);
        $display("PASS cavrin_tb, %0d checks", checks);
    end

`undef PAD_PROTECTION
`undef PAD_STAGES

endmodule
