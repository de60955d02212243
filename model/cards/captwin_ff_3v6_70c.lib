* fitted at ff_3v6_70c, trim code 17
* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit 08e89df
* run: the CI run of commit 08e89df
.model captwin_fit captwin_model
+ buf_offset=4.1565e-06
+ buf_offset_kv=7.7392e-05
+ buf_offset_tc1=-3.349757352e-08
+ buf_offset_tc2=-2.440802264e-10
+ buf_roff=120655.895
+ buf_roff_tc1=0.003976195992
+ buf_rout=0.4330761834
+ buf_rout_tc1=0.004765537054
+ ln_beta=1080.672759
+ ln_eg=0.9464248179
+ ln_flicker=8.657014367e-11
+ ln_gain=1.149787317
+ ln_gain_tc1=-5.776170581e-07
+ ln_is=6.136317276e-17
+ ln_mirror=0.001236743035
+ ln_mirror_kv=0.002168124783
+ ln_mirror_tc1=1.811750371e-06
+ ln_nf=1.023563859
+ ln_r1=10084.4853
+ ln_r1_kv=-0.001517312081
+ ln_r1_tc1=0.000125593045
+ ln_r1_tc2=4.05358848e-07
+ ln_re=29544.36805
+ ln_re_kv=-0.0003175661944
+ ln_re_tc1=0.0001065894471
+ ln_re_tc2=3.867809491e-07
+ ln_rth=13093.75301
+ ln_rth_tc1=0.0003899836744
+ ln_tnf=0.000167759822
+ ln_white=3.027416515e-14
+ ln_xtb=-1.557786246
+ ln_xti=6.76059043
+ lp_beta=694.0655324
+ lp_eg=0.9462166999
+ lp_gain=1.149276396
+ lp_gain_tc1=7.140168288e-11
+ lp_is=6.075768541e-17
+ lp_mirror=0.0003458205531
+ lp_mirror_kv=0.0006364289717
+ lp_mirror_tc1=2.748487319e-07
+ lp_nf=1.023122423
+ lp_r1=922329.798
+ lp_r1_kv=-2.988135098e-08
+ lp_r1_tc1=-0.00227267806
+ lp_r1_tc2=2.009372364e-06
+ lp_re=3842824.7
+ lp_re_kv=6.032583957e-05
+ lp_re_tc1=-0.002283358458
+ lp_re_tc2=1.9877381e-06
+ lp_rth=1111183.886
+ lp_rth_tc1=-0.002300000209
+ lp_tnf=0.0001679469609
+ lp_trim_switch=723.4488595
+ lp_trim_switch_kv=-0.2042538394
+ lp_trim_switch_tc1=0.003391216945
+ lp_trim_unit=18800.47873
+ lp_trim_unit_tc1=-0.002295378682
+ lp_trim_unit_tc2=2.075591124e-06
+ lp_xtb=-1.495663801
+ lp_xti=6.768711057
+ trim_switch=16.77387789
+ trim_switch_kv=-0.1840881109
+ trim_switch_tc1=0.003395368682
+ trim_unit=274.3252144
+ trim_unit_tc1=4.210290411e-05
+ trim_unit_tc2=3.465059694e-07
