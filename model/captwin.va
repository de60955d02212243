// Behavioural model of captwin: VREF against temperature, supply, MODE and TRIM, with its noise.
`include "constants.vams"
`include "disciplines.vams"

module captwin_model(VDD, VSS, VREF, MODE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, BUFEN, VREFBUF);
    inout VDD, VSS, VREF, VREFBUF;
    input MODE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, BUFEN;
    electrical VDD, VSS, VREF, MODE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, BUFEN, VREFBUF;

    // REFERENCE CONDITIONS
    parameter real tnom = 27 from [-50:150];
    parameter real vdd0 = 3.3 from (0:inf);
    parameter real area = 8 from (1:inf);              // Q2 over Q1 emitter area
    parameter real logic_width = 0.05 from (0:inf);    // smoothing of the input threshold, V

    // Q1 AND THE BASE CURRENT, low-noise then low-power
    parameter real ln_is = 1e-16 from (0:inf);
    parameter real ln_eg = 1.12 from (0:inf);
    parameter real ln_eg_tc1 = 0;
    parameter real ln_xti = 3;
    parameter real ln_nf = 1.02 from (0:inf);
    parameter real ln_tnf = 0;
    parameter real ln_beta = 500 from (0:inf);
    parameter real ln_xtb = 0;
    parameter real ln_beta_eg = 0;                     // V, beta's activation beyond XTB
    parameter real lp_is = 1e-16 from (0:inf);
    parameter real lp_eg = 1.12 from (0:inf);
    parameter real lp_eg_tc1 = 0;
    parameter real lp_xti = 3;
    parameter real lp_nf = 1.02 from (0:inf);
    parameter real lp_tnf = 0;
    parameter real lp_beta = 500 from (0:inf);
    parameter real lp_xtb = 0;
    parameter real lp_beta_eg = 0;                     // V, beta's activation beyond XTB

    // R1 AND RE AT CODE 0, MODE switches included
    parameter real ln_r1 = 5.4e3 from (0:inf);
    parameter real ln_r1_tc1 = 0;
    parameter real ln_r1_tc2 = 0;
    parameter real ln_r1_kv = 0;
    parameter real ln_re = 2.9e4 from (0:inf);         // rppd part
    parameter real ln_re_tc1 = 0;
    parameter real ln_re_tc2 = 0;
    parameter real ln_re_sil = 2.2e3 from [0:inf);     // rsil part
    parameter real ln_re_sil_tc1 = 0;
    parameter real ln_re_sil_tc2 = 0;
    parameter real ln_re_switch = 90 from [0:inf);     // MODE switch
    parameter real ln_re_switch_tc1 = 0;
    parameter real ln_re_switch_tc2 = 0;
    parameter real ln_re_switch_kv = 0;
    parameter real lp_r1 = 5e5 from (0:inf);
    parameter real lp_r1_tc1 = 0;
    parameter real lp_r1_tc2 = 0;
    parameter real lp_r1_kv = 0;
    parameter real lp_re = 4e6 from (0:inf);
    parameter real lp_re_tc1 = 0;
    parameter real lp_re_tc2 = 0;
    parameter real lp_re_kv = 0;

    // TRIM STRINGS
    parameter real trim_unit = 267 from (0:inf);       // rppd string, in RE in both modes
    parameter real trim_unit_tc1 = 0;
    parameter real trim_unit_tc2 = 0;
    parameter real trim_shunt = 2 from [0:inf);        // bypass, closed where its bit is 0
    parameter real trim_shunt_tc1 = 0;
    parameter real trim_shunt_kv = 0;
    parameter real lp_trim_unit = 2e4 from (0:inf);    // rhigh string, low-power mode only
    parameter real lp_trim_unit_tc1 = 0;
    parameter real lp_trim_unit_tc2 = 0;
    parameter real lp_trim_switch = 200 from [0:inf);  // bypass, closed where its bit is 0
    parameter real lp_trim_switch_tc1 = 0;
    parameter real lp_trim_switch_kv = 0;

    // MIRROR, IC1 over IC2 less one
    parameter real ln_mirror = 0;
    parameter real ln_mirror_kv = 0;
    parameter real ln_mirror_tc1 = 0;
    parameter real lp_mirror = 0;
    parameter real lp_mirror_kv = 0;
    parameter real lp_mirror_tc1 = 0;

    // DIVIDERS, VREF = gain (VB + IB rth)
    // low-noise Rtop of an rppd and an rhigh part, Rbot of rppd and the MODE switch at FOOT
    parameter real ln_top = 2.1e4 from (0:inf);
    parameter real ln_top_tc1 = 0;
    parameter real ln_top_tc2 = 0;
    parameter real ln_top_high = 500 from [0:inf);
    parameter real ln_top_high_tc1 = 0;
    parameter real ln_top_high_tc2 = 0;
    parameter real ln_bottom = 1.25e5 from (0:inf);
    parameter real ln_bottom_tc1 = 0;
    parameter real ln_bottom_tc2 = 0;
    parameter real ln_foot = 0 from [0:inf);
    parameter real ln_foot_tc1 = 0;
    parameter real ln_foot_kv = 0;
    parameter real ln_rth = 1e5 from [0:inf);
    parameter real ln_rth_tc1 = 0;
    parameter real lp_gain = 1.15 from (0:inf);
    parameter real lp_gain_tc1 = 0;
    parameter real lp_rth = 1e7 from (0:inf);
    parameter real lp_rth_tc1 = 0;

    // NOISE AT VREF, white in V2/Hz and 1/f in V2 at 1 Hz
    parameter real ln_white = 0 from [0:inf);
    parameter real ln_flicker = 0 from [0:inf);
    parameter real lp_white = 0 from [0:inf);
    parameter real lp_flicker = 0 from [0:inf);

    // BUFFER AT VREFBUF, VREFBUF = VREF + offset behind rout while running, else roff to VSS
    parameter real buf_offset = 0;                     // V, no load
    parameter real buf_offset_tc1 = 0;                 // V/K
    parameter real buf_offset_tc2 = 0;                 // V/K^2
    parameter real buf_offset_kv = 0;                  // V/V
    parameter real buf_rout = 100 from (0:inf);
    parameter real buf_rout_tc1 = 0;
    parameter real buf_roff = 1e3 from (0:inf);
    parameter real buf_roff_tc1 = 0;

    real temp, dtemp, ratio_t, vt, vt_nom, supply, low_noise, buffer_on, offset, rout, roff;
    real bit0, bit1, bit2, bit3, bit4, inserted, zeros, trim_ln, trim_lp, re_ln, re_lp;
    real top, bottom, rth_ln, rth_lp, gain_lp, share, gain_ln, vref_ln, vref_lp;

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        level = 0.5 * (1 + tanh((v - 0.5 * vdd) / width));
    endfunction

    analog function real temp_law;
        input dtemp, tc1, tc2;
        real dtemp, tc1, tc2;
        temp_law = 1 + tc1 * dtemp + tc2 * dtemp * dtemp;
    endfunction

    analog function real switch_law;
        input dtemp, supply, tc1, kv;
        real dtemp, supply, tc1, kv;
        switch_law = (1 + tc1 * dtemp) * (1 + kv * supply);
    endfunction

    // dVBE = NF VT ln(area ratio), VB = VBE1 + RE (IC1 + IC2 + IB), VREF = gain (VB + IB rth)
    analog function real brokaw;
        input vt, vt_nom, dtemp, ratio_t, supply, re_t, is, eg, eg_tc1, xti, nf, tnf, beta, xtb, beta_eg,
            r1, r1_tc1, r1_tc2, r1_kv, mirror, mirror_kv, mirror_tc1, area, gain_t, rth_t;
        real vt, vt_nom, dtemp, ratio_t, supply, re_t, is, eg, eg_tc1, xti, nf, tnf, beta, xtb, beta_eg,
            r1, r1_tc1, r1_tc2, r1_kv, mirror, mirror_kv, mirror_tc1, area, gain_t, rth_t;
        real nf_t, is_t, beta_t, r1_t, ratio, dvbe, ic2, ic1, ib, vbe1, vb;
        begin
            nf_t = nf * (1 + tnf * dtemp);
            is_t = is * pow(ratio_t, xti / nf_t) * exp((ratio_t - 1) * eg * (1 + eg_tc1 * dtemp) / (nf_t * vt));
            beta_t = beta * pow(ratio_t, xtb) * exp(beta_eg * (1 / vt_nom - 1 / vt));
            r1_t = r1 * temp_law(dtemp, r1_tc1, r1_tc2) * (1 + r1_kv * supply);
            ratio = 1 + mirror + mirror_kv * supply + mirror_tc1 * dtemp;

            dvbe = nf_t * vt * ln(area * ratio);
            ic2 = dvbe / r1_t * beta_t / (1 + beta_t);
            ic1 = ratio * ic2;
            ib = (ic1 + ic2) / beta_t;
            vbe1 = nf_t * vt * ln(ic1 / is_t);
            vb = vbe1 + re_t * (ic1 + ic2 + ib);
            brokaw = gain_t * (vb + ib * rth_t);
        end
    endfunction

    analog begin
        temp = $temperature;
        dtemp = temp - (tnom + `P_CELSIUS0);
        ratio_t = temp / (tnom + `P_CELSIUS0);
        vt = `P_K * temp / `P_Q;
        vt_nom = `P_K * (tnom + `P_CELSIUS0) / `P_Q;
        supply = V(VDD, VSS) - vdd0;

        // INPUTS, CMOS levels on VDD
        low_noise = level(V(MODE, VSS), V(VDD, VSS), logic_width);
        bit0 = level(V(TRIM0, VSS), V(VDD, VSS), logic_width);
        bit1 = level(V(TRIM1, VSS), V(VDD, VSS), logic_width);
        bit2 = level(V(TRIM2, VSS), V(VDD, VSS), logic_width);
        bit3 = level(V(TRIM3, VSS), V(VDD, VSS), logic_width);
        bit4 = level(V(TRIM4, VSS), V(VDD, VSS), logic_width);

        // TRIM LAW, bit k inserts 2^k units and opens its bypass switch
        inserted = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4;
        zeros = 5 - (bit0 + bit1 + bit2 + bit3 + bit4);
        trim_ln = inserted * trim_unit * temp_law(dtemp, trim_unit_tc1, trim_unit_tc2)
            + zeros * trim_shunt * switch_law(dtemp, supply, trim_shunt_tc1, trim_shunt_kv);
        trim_lp = inserted * lp_trim_unit * temp_law(dtemp, lp_trim_unit_tc1, lp_trim_unit_tc2)
            + zeros * lp_trim_switch * switch_law(dtemp, supply, lp_trim_switch_tc1, lp_trim_switch_kv);

        // RE, the low-power string in series with the low-noise one
        re_ln = ln_re * temp_law(dtemp, ln_re_tc1, ln_re_tc2)
            + ln_re_sil * temp_law(dtemp, ln_re_sil_tc1, ln_re_sil_tc2)
            + ln_re_switch * temp_law(dtemp, ln_re_switch_tc1, ln_re_switch_tc2) * (1 + ln_re_switch_kv * supply)
            + trim_ln;
        re_lp = lp_re * temp_law(dtemp, lp_re_tc1, lp_re_tc2) * (1 + lp_re_kv * supply) + trim_ln + trim_lp;

        // DIVIDERS
        // In low-noise mode the low-power divider hangs on B too, and pulls it in the share that
        // the resistances seen from B give.
        top = ln_top * temp_law(dtemp, ln_top_tc1, ln_top_tc2)
            + ln_top_high * temp_law(dtemp, ln_top_high_tc1, ln_top_high_tc2);
        bottom = ln_bottom * temp_law(dtemp, ln_bottom_tc1, ln_bottom_tc2)
            + ln_foot * switch_law(dtemp, supply, ln_foot_tc1, ln_foot_kv);
        rth_ln = ln_rth * (1 + ln_rth_tc1 * dtemp);
        rth_lp = lp_rth * (1 + lp_rth_tc1 * dtemp);
        gain_lp = lp_gain * (1 + lp_gain_tc1 * dtemp);
        share = rth_ln / rth_lp;
        gain_ln = 1 / ((1 - share) / (1 + top / bottom) + share / gain_lp);

        vref_ln = brokaw(vt, vt_nom, dtemp, ratio_t, supply, re_ln, ln_is, ln_eg, ln_eg_tc1, ln_xti, ln_nf, ln_tnf,
            ln_beta, ln_xtb, ln_beta_eg, ln_r1, ln_r1_tc1, ln_r1_tc2, ln_r1_kv, ln_mirror, ln_mirror_kv, ln_mirror_tc1,
            area, gain_ln, rth_ln);
        vref_lp = brokaw(vt, vt_nom, dtemp, ratio_t, supply, re_lp, lp_is, lp_eg, lp_eg_tc1, lp_xti, lp_nf, lp_tnf,
            lp_beta, lp_xtb, lp_beta_eg, lp_r1, lp_r1_tc1, lp_r1_tc2, lp_r1_kv, lp_mirror, lp_mirror_kv, lp_mirror_tc1,
            area, gain_lp, rth_lp);

        V(VREF, VSS) <+ low_noise * vref_ln + (1 - low_noise) * vref_lp;
        V(VREF, VSS) <+ white_noise(low_noise * ln_white + (1 - low_noise) * lp_white, "white");
        V(VREF, VSS) <+ flicker_noise(low_noise * ln_flicker + (1 - low_noise) * lp_flicker, 1, "flicker");

        // BUFFER, running only with MODE and BUFEN both high
        buffer_on = low_noise * level(V(BUFEN, VSS), V(VDD, VSS), logic_width);
        offset = buf_offset + buf_offset_tc1 * dtemp + buf_offset_tc2 * dtemp * dtemp + buf_offset_kv * supply;
        rout = buf_rout * (1 + buf_rout_tc1 * dtemp);
        roff = buf_roff * (1 + buf_roff_tc1 * dtemp);
        I(VREFBUF, VSS) <+ buffer_on * (V(VREFBUF, VSS) - V(VREF, VSS) - offset) / rout
            + (1 - buffer_on) * V(VREFBUF, VSS) / roff;
    end
endmodule
