// The defaults are the typical corner: the model bench at tt with the core
// extracted, and make linearity for the compression points.
module cavrin #(
    parameter real RS = 50.0,
    parameter real RL = 50.0,

    // protection two-port
    parameter real PROT_Z11_RE = 0.768697,
    parameter real PROT_Z11_IM = -58.1265,
    parameter real PROT_Z21_RE = -0.831659,
    parameter real PROT_Z21_IM = -75.5924,
    parameter real PROT_Z22_RE = 1.44192,
    parameter real PROT_Z22_IM = -50.5123,
    parameter real PROT_F = 1.07423,

    // amplifier, high range
    parameter real LNA_HI_ZIN_RE = 40.8009,
    parameter real LNA_HI_ZIN_IM = -15.0535,
    parameter real LNA_HI_AV_RE = -5.50471,
    parameter real LNA_HI_AV_IM = 7.52025,
    parameter real LNA_HI_ZOUT_RE = 92.9209,
    parameter real LNA_HI_ZOUT_IM = 5.03185,
    parameter real LNA_HI_F = 2.28791,
    parameter real LNA_HI_TIN_RE = -0.700713,
    parameter real LNA_HI_TIN_IM = -0.588266,
    parameter real LNA_HI_TOUT_RE = 6.53698,
    parameter real LNA_HI_TOUT_IM = -4.89274,

    // amplifier, low range
    parameter real LNA_LO_ZIN_RE = 33.647,
    parameter real LNA_LO_ZIN_IM = -15.8355,
    parameter real LNA_LO_AV_RE = -1.73065,
    parameter real LNA_LO_AV_IM = 1.66369,
    parameter real LNA_LO_ZOUT_RE = 55.6502,
    parameter real LNA_LO_ZOUT_IM = 2.72283,
    parameter real LNA_LO_F = 5.28002,
    parameter real LNA_LO_TIN_RE = -0.644849,
    parameter real LNA_LO_TIN_IM = -0.563702,
    parameter real LNA_LO_TOUT_RE = 1.72668,
    parameter real LNA_LO_TOUT_IM = -1.29379,

    // output buffer
    parameter real BUF_ZIN_RE = 78.581,
    parameter real BUF_ZIN_IM = -445.732,
    parameter real BUF_AV_RE = 0.726588,
    parameter real BUF_AV_IM = -0.171072,
    parameter real BUF_ZOUT_RE = 18.357,
    parameter real BUF_ZOUT_IM = -2.39179,
    parameter real BUF_YDD_RE = 0.0131606,
    parameter real BUF_YDD_IM = -0.00154486,
    parameter real BUF_HI_F = 3.41167,
    parameter real BUF_LO_F = 4.82214,

    // compression
    parameter real P1DB_HI_DBM = -16.172,
    parameter real P1DB_LO_DBM = -12.725
) (
    input  logic gain_hi,
    input  real  rfin,
    output real  rfout,
    output real  gain_db,
    output real  s11_db,
    output real  nf_db,
    output real  zin_re,
    output real  zin_im,
    output real  prot_il_db
);

    localparam real SMOOTHNESS = 2.0;

    // complex arithmetic on re/im pairs
    function automatic real cmul_re(input real a_re, a_im, b_re, b_im);
        return a_re * b_re - a_im * b_im;
    endfunction

    function automatic real cmul_im(input real a_re, a_im, b_re, b_im);
        return a_re * b_im + a_im * b_re;
    endfunction

    function automatic real cdiv_re(input real a_re, a_im, b_re, b_im);
        return (a_re * b_re + a_im * b_im) / (b_re * b_re + b_im * b_im);
    endfunction

    function automatic real cdiv_im(input real a_re, a_im, b_re, b_im);
        return (a_im * b_re - a_re * b_im) / (b_re * b_re + b_im * b_im);
    endfunction

    function automatic real cabs(input real re, im);
        return $sqrt(re * re + im * im);
    endfunction

    // An x or z on the range pin selects NaN, which then carries through
    // every figure as the real-valued unknown.
    function automatic real pick(input logic high, input real hi, lo);
        case (high)
            1'b1: return hi;
            1'b0: return lo;
            default: return $bitstoreal(64'h7ff8000000000000);
        endcase
    endfunction

    // protection from the RS source
    real z21sq_re, z21sq_im;
    real hp_re, hp_im;
    real zp_re, zp_im;

    assign z21sq_re = cmul_re(PROT_Z21_RE, PROT_Z21_IM, PROT_Z21_RE, PROT_Z21_IM);
    assign z21sq_im = cmul_im(PROT_Z21_RE, PROT_Z21_IM, PROT_Z21_RE, PROT_Z21_IM);

    assign hp_re = cdiv_re(PROT_Z21_RE, PROT_Z21_IM, PROT_Z11_RE + RS, PROT_Z11_IM);
    assign hp_im = cdiv_im(PROT_Z21_RE, PROT_Z21_IM, PROT_Z11_RE + RS, PROT_Z11_IM);

    assign zp_re = PROT_Z22_RE - cdiv_re(z21sq_re, z21sq_im, PROT_Z11_RE + RS, PROT_Z11_IM);
    assign zp_im = PROT_Z22_IM - cdiv_im(z21sq_re, z21sq_im, PROT_Z11_RE + RS, PROT_Z11_IM);

    // present range
    real lna_zin_re, lna_zin_im;
    real lna_av_re, lna_av_im;
    real lna_zout_re, lna_zout_im;
    real lna_tin_re, lna_tin_im;
    real lna_tout_re, lna_tout_im;
    real lna_f, buf_f, p1db_dbm;

    assign lna_zin_re = pick(gain_hi, LNA_HI_ZIN_RE, LNA_LO_ZIN_RE);
    assign lna_zin_im = pick(gain_hi, LNA_HI_ZIN_IM, LNA_LO_ZIN_IM);
    assign lna_av_re = pick(gain_hi, LNA_HI_AV_RE, LNA_LO_AV_RE);
    assign lna_av_im = pick(gain_hi, LNA_HI_AV_IM, LNA_LO_AV_IM);
    assign lna_zout_re = pick(gain_hi, LNA_HI_ZOUT_RE, LNA_LO_ZOUT_RE);
    assign lna_zout_im = pick(gain_hi, LNA_HI_ZOUT_IM, LNA_LO_ZOUT_IM);
    assign lna_tin_re = pick(gain_hi, LNA_HI_TIN_RE, LNA_LO_TIN_RE);
    assign lna_tin_im = pick(gain_hi, LNA_HI_TIN_IM, LNA_LO_TIN_IM);
    assign lna_tout_re = pick(gain_hi, LNA_HI_TOUT_RE, LNA_LO_TOUT_RE);
    assign lna_tout_im = pick(gain_hi, LNA_HI_TOUT_IM, LNA_LO_TOUT_IM);
    assign lna_f = pick(gain_hi, LNA_HI_F, LNA_LO_F);
    assign buf_f = pick(gain_hi, BUF_HI_F, BUF_LO_F);
    assign p1db_dbm = pick(gain_hi, P1DB_HI_DBM, P1DB_LO_DBM);

    // amplifier in place, per volt of the protection's open-circuit output
    // The buffer draws BUF_YDD vout from VDD, and that current through the
    // supply moves the amplifier's output by TOUT and its input by TIN per
    // ampere, which closes a loop around the amplifier.
    real divider_re, divider_im;
    real loop_re, loop_im;
    real through_re, through_im;
    real coupled_re, coupled_im;
    real vin_re, vin_im;

    assign divider_re = cdiv_re(lna_zin_re, lna_zin_im, lna_zin_re + zp_re, lna_zin_im + zp_im);
    assign divider_im = cdiv_im(lna_zin_re, lna_zin_im, lna_zin_re + zp_re, lna_zin_im + zp_im);

    assign loop_re = 1.0 + cmul_re(lna_tout_re, lna_tout_im, BUF_YDD_RE, BUF_YDD_IM);
    assign loop_im = cmul_im(lna_tout_re, lna_tout_im, BUF_YDD_RE, BUF_YDD_IM);

    assign through_re = cdiv_re(cmul_re(lna_av_re, lna_av_im, divider_re, divider_im),
                                cmul_im(lna_av_re, lna_av_im, divider_re, divider_im),
                                loop_re, loop_im);
    assign through_im = cdiv_im(cmul_re(lna_av_re, lna_av_im, divider_re, divider_im),
                                cmul_im(lna_av_re, lna_av_im, divider_re, divider_im),
                                loop_re, loop_im);

    assign coupled_re = cmul_re(cmul_re(lna_tin_re, lna_tin_im, BUF_YDD_RE, BUF_YDD_IM),
                                cmul_im(lna_tin_re, lna_tin_im, BUF_YDD_RE, BUF_YDD_IM),
                                through_re, through_im);
    assign coupled_im = cmul_im(cmul_re(lna_tin_re, lna_tin_im, BUF_YDD_RE, BUF_YDD_IM),
                                cmul_im(lna_tin_re, lna_tin_im, BUF_YDD_RE, BUF_YDD_IM),
                                through_re, through_im);

    assign vin_re = divider_re - coupled_re;
    assign vin_im = divider_im - coupled_im;

    // impedance the amplifier presents in place, zp vin / (1 - vin)
    real load_re, load_im;

    assign load_re = cdiv_re(cmul_re(zp_re, zp_im, vin_re, vin_im),
                             cmul_im(zp_re, zp_im, vin_re, vin_im), 1.0 - vin_re, -vin_im);
    assign load_im = cdiv_im(cmul_re(zp_re, zp_im, vin_re, vin_im),
                             cmul_im(zp_re, zp_im, vin_re, vin_im), 1.0 - vin_re, -vin_im);

    // input impedance and match
    real s11_re, s11_im;

    assign zin_re = PROT_Z11_RE - cdiv_re(z21sq_re, z21sq_im,
                                          PROT_Z22_RE + load_re, PROT_Z22_IM + load_im);
    assign zin_im = PROT_Z11_IM - cdiv_im(z21sq_re, z21sq_im,
                                          PROT_Z22_RE + load_re, PROT_Z22_IM + load_im);

    assign s11_re = cdiv_re(zin_re - RS, zin_im, zin_re + RS, zin_im);
    assign s11_im = cdiv_im(zin_re - RS, zin_im, zin_re + RS, zin_im);
    assign s11_db = 20.0 * $log10(cabs(s11_re, s11_im));

    // through gain
    // Only magnitudes leave the model, so |S21| is taken as the product of
    // the magnitudes of its factors.
    real s21;

    assign s21 = 2.0 * $sqrt(RS / RL) * cabs(hp_re, hp_im) * cabs(through_re, through_im)
               * cabs(BUF_AV_RE, BUF_AV_IM) * RL / cabs(RL + BUF_ZOUT_RE, BUF_ZOUT_IM);

    assign gain_db = 20.0 * $log10(s21);

    // protection insertion loss between RS ports, the same in both ranges
    real prot_il;

    assign prot_il = -20.0 * $log10(2.0 * RS * cabs(hp_re, hp_im) / cabs(RS + zp_re, zp_im));
    assign prot_il_db = pick(gain_hi, prot_il, prot_il);

    // available gains and Friis
    real g1, g2, noise_factor;

    assign g1 = cabs(hp_re, hp_im) ** 2 * RS / zp_re;

    assign g2 = (cabs(through_re, through_im)
                 * cabs(BUF_ZIN_RE + lna_zout_re, BUF_ZIN_IM + lna_zout_im)
                 / cabs(BUF_ZIN_RE, BUF_ZIN_IM)) ** 2
              * zp_re / lna_zout_re;

    assign noise_factor = PROT_F + (lna_f - 1.0) / g1 + (buf_f - 1.0) / (g1 * g2);
    assign nf_db = 10.0 * $log10(noise_factor);

    // compression, Rapp AM-AM on the amplitude at RL
    // rfin is the incident amplitude, so the voltage gain to RL carries
    // sqrt(RL/RS) beside |S21|.
    real voltage_gain, a1, vsat, magnitude;

    assign voltage_gain = s21 * $sqrt(RL / RS);
    assign a1 = $sqrt(2.0 * RS * 10.0 ** ((p1db_dbm - 30.0) / 10.0));
    assign vsat = voltage_gain * a1
                / (10.0 ** (SMOOTHNESS / 10.0) - 1.0) ** (1.0 / (2.0 * SMOOTHNESS));
    assign magnitude = rfin < 0.0 ? -rfin : rfin;
    assign rfout = voltage_gain * rfin
                 / (1.0 + (voltage_gain * magnitude / vsat) ** (2.0 * SMOOTHNESS))
                   ** (1.0 / (2.0 * SMOOTHNESS));

endmodule
