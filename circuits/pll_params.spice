* control window, as VDD - vctrl in volts
* The slow end sits at 0.7 V so that band 7 reaches under 400 MHz at ff, 1.89 V, 105 C. The bias
* generator still regulates there within 7 mV, and the integral pump's UP and DN match within 4 %.
.param sw_min=0.7 sw_max=1.1 sw_mid=0.95
