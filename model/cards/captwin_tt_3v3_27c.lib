* fitted at tt_3v3_27c, trim code 16
* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit 08e89df
* run: the CI run of commit 08e89df
.model captwin_fit captwin_model
+ buf_offset=-2.0979e-06
+ buf_offset_kv=8.010466667e-05
+ buf_offset_tc1=-4.3323102e-08
+ buf_offset_tc2=-9.989541039e-11
+ buf_roff=135121.4604
+ buf_roff_tc1=0.003934677827
+ buf_rout=0.4922378042
+ buf_rout_tc1=0.004474030011
+ ln_beta=612.7151028
+ ln_eg=0.9464847236
+ ln_flicker=7.587481367e-11
+ ln_gain=1.14979487
+ ln_gain_tc1=-5.642766209e-07
+ ln_is=4.884574153e-17
+ ln_mirror=0.0009791719722
+ ln_mirror_kv=0.002257106691
+ ln_mirror_tc1=1.977643637e-06
+ ln_nf=1.02369466
+ ln_r1=11117.62944
+ ln_r1_kv=-0.001477885276
+ ln_r1_tc1=0.0001319805946
+ ln_r1_tc2=4.071726159e-07
+ ln_re=32577.97324
+ ln_re_kv=-0.0002753640204
+ ln_re_tc1=0.0001130798911
+ ln_re_tc2=3.892528961e-07
+ ln_rth=14514.55956
+ ln_rth_tc1=0.0003990154487
+ ln_tnf=0.0001675009312
+ ln_white=2.932990857e-14
+ ln_xtb=-1.654801881
+ ln_xti=6.756587052
+ lp_beta=413.8591061
+ lp_eg=0.9461503815
+ lp_gain=1.149276261
+ lp_gain_tc1=9.699572969e-11
+ lp_is=4.822432461e-17
+ lp_mirror=0.0002962004418
+ lp_mirror_kv=0.0006498789057
+ lp_mirror_tc1=3.231299577e-07
+ lp_nf=1.023126248
+ lp_r1=1226334.446
+ lp_r1_kv=2.432487362e-08
+ lp_r1_tc1=-0.002276935291
+ lp_r1_tc2=1.999585443e-06
+ lp_re=5111876.523
+ lp_re_kv=7.160569634e-05
+ lp_re_tc1=-0.00228529562
+ lp_re_tc2=2.034162176e-06
+ lp_rth=1481300.252
+ lp_rth_tc1=-0.002299999943
+ lp_tnf=0.0001681978885
+ lp_trim_switch=797.5218377
+ lp_trim_switch_kv=-0.2227597502
+ lp_trim_switch_tc1=0.003424757006
+ lp_trim_unit=24952.88956
+ lp_trim_unit_tc1=-0.002296271528
+ lp_trim_unit_tc2=2.092258793e-06
+ lp_xtb=-1.443280608
+ lp_xti=6.772883037
+ trim_switch=18.08876956
+ trim_switch_kv=-0.184078644
+ trim_switch_tc1=0.003446275772
+ trim_unit=300.8162983
+ trim_unit_tc1=5.338299701e-05
+ trim_unit_tc2=3.520186278e-07
