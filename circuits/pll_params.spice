* control window, as VDD - vctrl in volts
.param sw_min=0.8 sw_max=1.1 sw_mid=0.95
* lowest integral-pump trim the table selects at any corner, for the band nearest N * fref:
* N = 10 in band 7, 12 in band 5, 14 in band 4 and 16 in band 3 at ff (model/trim_table.py)
.param trim_code_min=9
