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
    parameter real ln_xti = 3;
    parameter real ln_nf = 1.02 from (0:inf);
    parameter real ln_tnf = 0;
    parameter real ln_beta = 500 from (0:inf);
    parameter real ln_xtb = 0;
    parameter real lp_is = 1e-16 from (0:inf);
    parameter real lp_eg = 1.12 from (0:inf);
    parameter real lp_xti = 3;
    parameter real lp_nf = 1.02 from (0:inf);
    parameter real lp_tnf = 0;
    parameter real lp_beta = 500 from (0:inf);
    parameter real lp_xtb = 0;

    // R1 AND RE AT CODE 0, MODE switches included
    parameter real ln_r1 = 5.4e3 from (0:inf);
    parameter real ln_r1_tc1 = 0;
    parameter real ln_r1_tc2 = 0;
    parameter real ln_r1_kv = 0;
    parameter real ln_re = 3.6e4 from (0:inf);
    parameter real ln_re_tc1 = 0;
    parameter real ln_re_tc2 = 0;
    parameter real ln_re_kv = 0;
    parameter real lp_r1 = 5e5 from (0:inf);
    parameter real lp_r1_tc1 = 0;
    parameter real lp_r1_tc2 = 0;
    parameter real lp_r1_kv = 0;
    parameter real lp_re = 4e6 from (0:inf);
    parameter real lp_re_tc1 = 0;
    parameter real lp_re_tc2 = 0;
    parameter real lp_re_kv = 0;

    // TRIM STRINGS, unit segment and bypass switch
    parameter real trim_unit = 270 from (0:inf);       // rppd string, in RE in both modes
    parameter real trim_unit_tc1 = 0;
    parameter real trim_unit_tc2 = 0;
    parameter real trim_switch = 5 from [0:inf);
    parameter real trim_switch_tc1 = 0;
    parameter real trim_switch_kv = 0;
    parameter real lp_trim_unit = 2e4 from (0:inf);    // rhigh string, low-power mode only
    parameter real lp_trim_unit_tc1 = 0;
    parameter real lp_trim_unit_tc2 = 0;
    parameter real lp_trim_switch = 200 from [0:inf);
    parameter real lp_trim_switch_tc1 = 0;
    parameter real lp_trim_switch_kv = 0;

    // MIRROR, IC1 over IC2 less one
    parameter real ln_mirror = 0;
    parameter real ln_mirror_kv = 0;
    parameter real ln_mirror_tc1 = 0;
    parameter real lp_mirror = 0;
    parameter real lp_mirror_kv = 0;
    parameter real lp_mirror_tc1 = 0;

    // DIVIDER, VREF = gain (VB + IB rth)
    parameter real ln_gain = 1.15 from (0:inf);
    parameter real ln_gain_tc1 = 0;
    parameter real ln_rth = 1e5 from [0:inf);
    parameter real ln_rth_tc1 = 0;
    parameter real lp_gain = 1.15 from (0:inf);
    parameter real lp_gain_tc1 = 0;
    parameter real lp_rth = 1e7 from [0:inf);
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

    real temp, dtemp, ratio_t, vt, supply, low_noise, buffer_on, offset, rout, roff;
    real bit0, bit1, bit2, bit3, bit4, inserted, bypassed, trim_ln, trim_lp, re_ln, re_lp, vref_ln, vref_lp;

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

    // dVBE = NF VT ln(area ratio), VB = VBE1 + RE (IC1 + IC2 + IB), VREF = gain (VB + IB rth)
    analog function real brokaw;
        input vt, dtemp, ratio_t, supply, re_t, is, eg, xti, nf, tnf, beta, xtb, r1, r1_tc1, r1_tc2, r1_kv,
            mirror, mirror_kv, mirror_tc1, area, gain, gain_tc1, rth, rth_tc1;
        real vt, dtemp, ratio_t, supply, re_t, is, eg, xti, nf, tnf, beta, xtb, r1, r1_tc1, r1_tc2, r1_kv,
            mirror, mirror_kv, mirror_tc1, area, gain, gain_tc1, rth, rth_tc1;
        real nf_t, is_t, beta_t, r1_t, ratio, dvbe, ic2, ic1, ib, vbe1, vb;
        begin
            nf_t = nf * (1 + tnf * dtemp);
            is_t = is * pow(ratio_t, xti / nf_t) * exp((ratio_t - 1) * eg / (nf_t * vt));
            beta_t = beta * pow(ratio_t, xtb);
            r1_t = r1 * temp_law(dtemp, r1_tc1, r1_tc2) * (1 + r1_kv * supply);
            ratio = 1 + mirror + mirror_kv * supply + mirror_tc1 * dtemp;

            dvbe = nf_t * vt * ln(area * ratio);
            ic2 = dvbe / r1_t * beta_t / (1 + beta_t);
            ic1 = ratio * ic2;
            ib = (ic1 + ic2) / beta_t;
            vbe1 = nf_t * vt * ln(ic1 / is_t);
            vb = vbe1 + re_t * (ic1 + ic2 + ib);
            brokaw = gain * (1 + gain_tc1 * dtemp) * (vb + ib * rth * (1 + rth_tc1 * dtemp));
        end
    endfunction

    analog begin
        temp = $temperature;
        dtemp = temp - (tnom + `P_CELSIUS0);
        ratio_t = temp / (tnom + `P_CELSIUS0);
        vt = `P_K * temp / `P_Q;
        supply = V(VDD, VSS) - vdd0;

        // INPUTS, CMOS levels on VDD
        low_noise = level(V(MODE, VSS), V(VDD, VSS), logic_width);
        bit0 = level(V(TRIM0, VSS), V(VDD, VSS), logic_width);
        bit1 = level(V(TRIM1, VSS), V(VDD, VSS), logic_width);
        bit2 = level(V(TRIM2, VSS), V(VDD, VSS), logic_width);
        bit3 = level(V(TRIM3, VSS), V(VDD, VSS), logic_width);
        bit4 = level(V(TRIM4, VSS), V(VDD, VSS), logic_width);

        // TRIM LAW, bit k inserts 2^k inserted and opens its bypass switch
        inserted = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4;
        bypassed = 5 - (bit0 + bit1 + bit2 + bit3 + bit4);
        trim_ln = inserted * trim_unit * temp_law(dtemp, trim_unit_tc1, trim_unit_tc2)
            + bypassed * trim_switch * (1 + trim_switch_tc1 * dtemp) * (1 + trim_switch_kv * supply);
        trim_lp = inserted * lp_trim_unit * temp_law(dtemp, lp_trim_unit_tc1, lp_trim_unit_tc2)
            + bypassed * lp_trim_switch * (1 + lp_trim_switch_tc1 * dtemp) * (1 + lp_trim_switch_kv * supply);

        // RE, the low-power string in series with the low-noise one
        re_ln = ln_re * temp_law(dtemp, ln_re_tc1, ln_re_tc2) * (1 + ln_re_kv * supply) + trim_ln;
        re_lp = lp_re * temp_law(dtemp, lp_re_tc1, lp_re_tc2) * (1 + lp_re_kv * supply) + trim_ln + trim_lp;

        vref_ln = brokaw(vt, dtemp, ratio_t, supply, re_ln, ln_is, ln_eg, ln_xti, ln_nf, ln_tnf, ln_beta, ln_xtb,
            ln_r1, ln_r1_tc1, ln_r1_tc2, ln_r1_kv, ln_mirror, ln_mirror_kv, ln_mirror_tc1, area,
            ln_gain, ln_gain_tc1, ln_rth, ln_rth_tc1);
        vref_lp = brokaw(vt, dtemp, ratio_t, supply, re_lp, lp_is, lp_eg, lp_xti, lp_nf, lp_tnf, lp_beta, lp_xtb,
            lp_r1, lp_r1_tc1, lp_r1_tc2, lp_r1_kv, lp_mirror, lp_mirror_kv, lp_mirror_tc1, area,
            lp_gain, lp_gain_tc1, lp_rth, lp_rth_tc1);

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
