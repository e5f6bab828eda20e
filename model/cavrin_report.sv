module cavrin_report;

    logic gain_hi;
    real rfin;
    real rfout, gain_db, s11_db, nf_db, zin_re, zin_im, prot_il_db;

    real gain_hi_db, s11_hi_db, nf_hi_db;
    real gain_lo_db, s11_lo_db, nf_lo_db;

    cavrin #(
`include "cavrin_params.svh"
    ) dut (
        .gain_hi, .rfin,
        .rfout, .gain_db, .s11_db, .nf_db, .zin_re, .zin_im, .prot_il_db
    );

    function automatic bit is_nan(input real value);
        logic [63:0] bits;
        bits = $realtobits(value);
        return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
    endfunction

    task automatic require_numbers(input string range);
        if (is_nan(rfout) || is_nan(gain_db) || is_nan(s11_db) || is_nan(nf_db)
                || is_nan(zin_re) || is_nan(zin_im) || is_nan(prot_il_db))
            $fatal(1, "cavrin_report: NaN output in the %s range", range);
    endtask

    initial begin
        rfin = 1.0e-3;

        gain_hi = 1'b1;
        #1 require_numbers("high");
        gain_hi_db = gain_db;
        s11_hi_db = s11_db;
        nf_hi_db = nf_db;

        gain_hi = 1'b0;
        #1 require_numbers("low");
        gain_lo_db = gain_db;
        s11_lo_db = s11_db;
        nf_lo_db = nf_db;

        $display("model_gain_hi_db = %.6f", gain_hi_db);
        $display("model_s11_hi_db = %.6f", s11_hi_db);
        $display("model_nf_hi_db = %.6f", nf_hi_db);
        $display("model_gain_lo_db = %.6f", gain_lo_db);
        $display("model_s11_lo_db = %.6f", s11_lo_db);
        $display("model_nf_lo_db = %.6f", nf_lo_db);
    end

endmodule
