* Control window of VCTRL, shared by the pump bench, the ring bench and the model
.param window_margin=0.15
.param window_low={window_margin}
.param window_high={vdd - window_margin}
