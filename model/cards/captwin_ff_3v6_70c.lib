* fitted at ff_3v6_70c, trim code 17
* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit 027d973
* run: the CI run of commit 027d973
.model captwin_fit captwin_model
+ buf_offset=4.1456e-06
+ buf_offset_kv=7.740116667e-05
+ buf_offset_tc1=-3.353489726e-08
+ buf_offset_tc2=-2.450510644e-10
+ buf_roff=120655.895
+ buf_roff_tc1=0.003976195983
+ buf_rout=0.4329065927
+ buf_rout_tc1=0.004768670443
+ ln_beta=1079.876037
+ ln_beta_eg=-0.04595590817
+ ln_bottom=80141.37815
+ ln_bottom_tc1=0.0001230429995
+ ln_bottom_tc2=3.832295836e-07
+ ln_eg=1.071805658
+ ln_eg_tc1=0.000190510285
+ ln_flicker=8.347777601e-11
+ ln_foot=130.0910826
+ ln_foot_kv=-0.1558077217
+ ln_foot_tc1=0.003310681771
+ ln_is=6.137137448e-17
+ ln_mirror=0.001209633315
+ ln_mirror_kv=0.002191002717
+ ln_mirror_tc1=1.791931909e-06
+ ln_nf=1.023559982
+ ln_r1=10083.83032
+ ln_r1_kv=-0.001492953527
+ ln_r1_tc1=0.0001254917218
+ ln_r1_tc2=4.059042525e-07
+ ln_re=26135.65958
+ ln_re_sil=2284.822464
+ ln_re_sil_tc1=0.002921562639
+ ln_re_sil_tc2=2.827392711e-07
+ ln_re_switch=79.01275787
+ ln_re_switch_kv=-0.1605009045
+ ln_re_switch_tc1=0.003531470332
+ ln_re_switch_tc2=3.654488794e-06
+ ln_re_tc1=9.730272091e-05
+ ln_re_tc2=3.698040105e-07
+ ln_rth=12463.83075
+ ln_rth_tc1=0.0003538363794
+ ln_tnf=0.0001677696611
+ ln_top=13356.92062
+ ln_top_high=270.0457214
+ ln_top_high_tc1=-0.002299999794
+ ln_top_high_tc2=2.099984463e-06
+ ln_top_tc1=0.0001230430949
+ ln_top_tc2=3.832299954e-07
+ ln_white=2.916242173e-14
+ ln_xtb=0.1761581863
+ ln_xti=1.907135909
+ lp_beta=688.6059087
+ lp_beta_eg=-0.06416866703
+ lp_eg=1.073771463
+ lp_eg_tc1=0.0001934491128
+ lp_gain=1.154990878
+ lp_gain_tc1=7.396540114e-11
+ lp_is=6.076510559e-17
+ lp_mirror=0.0003472168319
+ lp_mirror_kv=0.0006359926128
+ lp_mirror_tc1=3.007456302e-07
+ lp_nf=1.023122446
+ lp_r1=929288.8472
+ lp_r1_kv=-3.852103239e-08
+ lp_r1_tc1=-0.002272858967
+ lp_r1_tc2=2.008983955e-06
+ lp_re=3954429.745
+ lp_re_kv=3.702637063e-05
+ lp_re_tc1=-0.002282842732
+ lp_re_tc2=1.98697772e-06
+ lp_rth=1148013.132
+ lp_rth_tc1=-0.002300000259
+ lp_tnf=0.0001679376129
+ lp_trim_switch=703.8310397
+ lp_trim_switch_kv=-0.1843418279
+ lp_trim_switch_tc1=0.003401249136
+ lp_trim_unit=11757.4169
+ lp_trim_unit_tc1=-0.002292365095
+ lp_trim_unit_tc2=2.073898456e-06
+ lp_xtb=0.9385444751
+ lp_xti=1.830981115
+ trim_shunt=1.621856184
+ trim_shunt_kv=-0.1553214742
+ trim_shunt_tc1=0.003301783463
+ trim_unit=245.0176505
+ trim_unit_tc1=2.595522729e-05
+ trim_unit_tc2=3.287323841e-07
