* fitted at ss_3v0_0c, trim code 15
* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit 08e89df
* run: the CI run of commit 08e89df
.model captwin_fit captwin_model
+ buf_offset=-8.752e-06
+ buf_offset_kv=8.363316667e-05
+ buf_offset_tc1=-5.818114434e-08
+ buf_offset_tc2=-7.296419333e-11
+ buf_roff=147985.553
+ buf_roff_tc1=0.003880022989
+ buf_rout=0.5632379647
+ buf_rout_tc1=0.004242889808
+ ln_beta=355.7686321
+ ln_eg=0.9465348744
+ ln_flicker=7.024907221e-11
+ ln_gain=1.149801853
+ ln_gain_tc1=-5.517473716e-07
+ ln_is=3.624266575e-17
+ ln_mirror=0.000722405366
+ ln_mirror_kv=0.002357513006
+ ln_mirror_tc1=2.157812982e-06
+ ln_nf=1.023809234
+ ln_r1=12150.8168
+ ln_r1_kv=-0.001482425581
+ ln_r1_tc1=0.0001373461138
+ ln_r1_tc2=4.079960054e-07
+ ln_re=35610.89494
+ ln_re_kv=-0.0002465705493
+ ln_re_tc1=0.0001184281947
+ ln_re_tc2=3.912445633e-07
+ ln_rth=15931.18311
+ ln_rth_tc1=0.0004062970133
+ ln_tnf=0.0001672991881
+ ln_white=2.923275048e-14
+ ln_xtb=-1.720946148
+ ln_xti=6.753322464
+ lp_beta=248.876241
+ lp_eg=0.9461250445
+ lp_gain=1.14927618
+ lp_gain_tc1=1.251116364e-10
+ lp_is=3.569034075e-17
+ lp_mirror=0.0002381187574
+ lp_mirror_kv=0.0006709716091
+ lp_mirror_tc1=4.293506115e-07
+ lp_nf=1.023132749
+ lp_r1=1530470.438
+ lp_r1_kv=-5.298714775e-08
+ lp_r1_tc1=-0.002279405088
+ lp_r1_tc2=1.982589044e-06
+ lp_re=6380852.529
+ lp_re_kv=8.739683638e-05
+ lp_re_tc1=-0.002287045625
+ lp_re_tc2=2.04199068e-06
+ lp_rth=1851416.593
+ lp_rth_tc1=-0.002300000026
+ lp_tnf=0.0001684064087
+ lp_trim_switch=875.3614592
+ lp_trim_switch_kv=-0.2537786228
+ lp_trim_switch_tc1=0.003441704713
+ lp_trim_unit=31105.27414
+ lp_trim_unit_tc1=-0.002296959952
+ lp_trim_unit_tc2=2.096203451e-06
+ lp_xtb=-1.459737979
+ lp_xti=6.775290862
+ trim_switch=19.33986442
+ trim_switch_kv=-0.1908452793
+ trim_switch_tc1=0.003496755839
+ trim_unit=327.3073682
+ trim_unit_tc1=6.282466532e-05
+ trim_unit_tc2=3.560668945e-07
