* control window, as VDD - vctrl in volts
.param sw_min=0.7 sw_max=1.1 sw_mid=0.95
