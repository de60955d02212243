* fitted at tt_3v3_27c, trim code 16
* Written by tests/cases/make_record_cases.py. Edit the script, not this file.
.model captwin_fit captwin_model
+ ln_white=3.6e-14
+ ln_r1=11117.62944
+ trim_unit=305.7079373
