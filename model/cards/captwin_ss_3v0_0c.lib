* fitted at ss_3v0_0c, trim code 13
* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit 027d973
* run: the CI run of commit 027d973
.model captwin_fit captwin_model
+ buf_offset=-8.6476e-06
+ buf_offset_kv=8.351316667e-05
+ buf_offset_tc1=-5.783202904e-08
+ buf_offset_tc2=-7.210532784e-11
+ buf_roff=147985.553
+ buf_roff_tc1=0.003880022988
+ buf_rout=0.5622554426
+ buf_rout_tc1=0.00421668574
+ ln_beta=354.2984393
+ ln_beta_eg=-0.05841611494
+ ln_bottom=97203.90653
+ ln_bottom_tc1=0.0001312855244
+ ln_bottom_tc2=3.861733831e-07
+ ln_eg=1.071689352
+ ln_eg_tc1=0.0001901860497
+ ln_flicker=6.549858431e-11
+ ln_foot=148.1906002
+ ln_foot_kv=-0.1500649809
+ ln_foot_tc1=0.00338455955
+ ln_is=3.624819445e-17
+ ln_mirror=0.0006909506267
+ ln_mirror_kv=0.002388874826
+ ln_mirror_tc1=2.146735335e-06
+ ln_nf=1.023806703
+ ln_r1=12150.15857
+ ln_r1_kv=-0.001459617923
+ ln_r1_tc1=0.0001372918966
+ ln_r1_tc2=4.088683421e-07
+ ln_re=31505.23047
+ ln_re_sil=2985.899367
+ ln_re_sil_tc1=0.002963458641
+ ln_re_sil_tc2=2.868004028e-07
+ ln_re_switch=89.13931831
+ ln_re_switch_kv=-0.1558389683
+ ln_re_switch_tc1=0.003670774524
+ ln_re_switch_tc2=3.691222903e-06
+ ln_re_tc1=0.0001096929616
+ ln_re_tc2=3.749510063e-07
+ ln_rth=15207.86595
+ ln_rth_tc1=0.0003570735787
+ ln_tnf=0.0001673107306
+ ln_top=16200.68072
+ ln_top_high=441.1873081
+ ln_top_high_tc1=-0.002300000185
+ ln_top_high_tc2=2.100003268e-06
+ ln_top_tc1=0.0001312856202
+ ln_top_tc2=3.861735795e-07
+ ln_white=2.761402275e-14
+ ln_xtb=0.4909656527
+ ln_xti=1.908624457
+ lp_beta=246.662695
+ lp_beta_eg=-0.08753701992
+ lp_eg=1.074583758
+ lp_eg_tc1=0.0001947349537
+ lp_gain=1.154992374
+ lp_gain_tc1=1.301046395e-10
+ lp_is=3.569399397e-17
+ lp_mirror=0.0002392784569
+ lp_mirror_kv=0.0006720596572
+ lp_mirror_tc1=4.451030981e-07
+ lp_nf=1.023131771
+ lp_r1=1542065.907
+ lp_r1_kv=-6.020836702e-08
+ lp_r1_tc1=-0.002279538363
+ lp_r1_tc2=1.981996354e-06
+ lp_re=6567444.73
+ lp_re_kv=4.67499832e-05
+ lp_re_tc1=-0.00228636328
+ lp_re_tc2=2.041788623e-06
+ lp_rth=1912798.599
+ lp_rth_tc1=-0.002300000687
+ lp_tnf=0.0001684468603
+ lp_trim_switch=829.1776472
+ lp_trim_switch_kv=-0.2072547459
+ lp_trim_switch_tc1=0.003484807481
+ lp_trim_unit=19366.96012
+ lp_trim_unit_tc1=-0.002295130222
+ lp_trim_unit_tc2=2.09460547e-06
+ lp_xtb=1.860686106
+ lp_xti=1.802823297
+ trim_shunt=1.84765684
+ trim_shunt_kv=-0.1495812845
+ trim_shunt_tc1=0.003375738414
+ trim_unit=291.2802452
+ trim_unit_tc1=4.901746415e-05
+ trim_unit_tc2=3.489216234e-07
