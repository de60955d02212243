* fitted at tt_3v3_27c, trim code 16
* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit 027d973
* run: the CI run of commit 027d973
.model captwin_fit captwin_model
+ buf_offset=-2.3086e-06
+ buf_offset_kv=8.033983333e-05
+ buf_offset_tc1=-4.411864156e-08
+ buf_offset_tc2=-1.015134738e-10
+ buf_roff=135121.4604
+ buf_roff_tc1=0.003934677824
+ buf_rout=0.4939474458
+ buf_rout_tc1=0.004461211253
+ ln_beta=610.9134073
+ ln_beta_eg=-0.05366178681
+ ln_bottom=88672.64233
+ ln_bottom_tc1=0.0001275607728
+ ln_bottom_tc2=3.848431458e-07
+ ln_eg=1.071744789
+ ln_eg_tc1=0.0001903371248
+ ln_flicker=7.264833421e-11
+ ln_foot=139.519875
+ ln_foot_kv=-0.1499429436
+ ln_foot_tc1=0.003347084658
+ ln_is=4.885280548e-17
+ ln_mirror=0.000950174055
+ ln_mirror_kv=0.002284738306
+ ln_mirror_tc1=1.965490401e-06
+ ln_nf=1.023691543
+ ln_r1=11116.97502
+ ln_r1_kv=-0.001454511985
+ ln_r1_tc1=0.0001319045818
+ ln_r1_tc2=4.078875739e-07
+ ln_re=28820.44488
+ ln_re_sil=2635.360916
+ ln_re_sil_tc1=0.002945297021
+ ln_re_sil_tc2=2.85039469e-07
+ ln_re_switch=84.34952101
+ ln_re_switch_kv=-0.1550505438
+ ln_re_switch_tc1=0.003599064687
+ ln_re_switch_tc2=3.672472018e-06
+ ln_re_tc1=0.0001040749479
+ ln_re_tc2=3.726171959e-07
+ ln_rth=13837.63147
+ ln_rth_tc1=0.0003556392983
+ ln_tnf=0.0001675119639
+ ln_top=14778.80067
+ ln_top_high=355.6165151
+ ln_top_high_tc1=-0.002299999723
+ ln_top_high_tc2=2.099990538e-06
+ ln_top_tc1=0.0001275608579
+ ln_top_tc2=3.848432666e-07
+ ln_white=2.804632988e-14
+ ln_xtb=0.3747735659
+ ln_xti=1.907806069
+ lp_beta=410.0481004
+ lp_beta_eg=-0.08675249121
+ lp_eg=1.074285651
+ lp_eg_tc1=0.0001942337421
+ lp_gain=1.154991813
+ lp_gain_tc1=1.002430168e-10
+ lp_is=4.823028728e-17
+ lp_mirror=0.0002971606532
+ lp_mirror_kv=0.0006511589864
+ lp_mirror_tc1=3.445067284e-07
+ lp_nf=1.02312632
+ lp_r1=1235611.122
+ lp_r1_kv=-8.61148795e-08
+ lp_r1_tc1=-0.002277085375
+ lp_r1_tc2=1.999046641e-06
+ lp_re=5260965.571
+ lp_re_kv=4.068245649e-05
+ lp_re_tc1=-0.002284677169
+ lp_re_tc2=2.033915962e-06
+ lp_rth=1530405.89
+ lp_rth_tc1=-0.002300000607
+ lp_tnf=0.0001681880703
+ lp_trim_switch=766.7827271
+ lp_trim_switch_kv=-0.1914298272
+ lp_trim_switch_tc1=0.003444965226
+ lp_trim_unit=15562.19626
+ lp_trim_unit_tc1=-0.002293997176
+ lp_trim_unit_tc2=2.090435858e-06
+ lp_xtb=1.847515881
+ lp_xti=1.812681663
+ trim_shunt=1.739475114
+ trim_shunt_kv=-0.1494661634
+ trim_shunt_tc1=0.003338220388
+ trim_unit=268.1490162
+ trim_unit_tc1=3.85479043e-05
+ trim_unit_tc2=3.427550293e-07
