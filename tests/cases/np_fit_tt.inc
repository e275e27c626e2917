* np_fit at tt, written by python3 -m model.fit in the model bench (signoff sim signoff/notchpulser.toml model --corner tt)
.model np_fit np_channel_model (
+ mp_shift_on=2.34436e-09
+ mp_slew_on=1.99526e-09
+ mp_creep_on=2.06415e-09
+ mp_jump=0.253632
+ mp_shift_off=1.61297e-09
+ mp_slew_off=1.16213e-10
+ rzp_shift_on=1.78462e-09
+ rzp_slew_on=6.83508e-11
+ rzp_creep_on=2.75075e-09
+ rzp_jump=0.554311
+ rzp_shift_off=1.06412e-09
+ rzp_slew_off=2.07669e-09
+ mn_shift_on=1.98292e-09
+ mn_slew_on=1.25912e-09
+ mn_creep_on=1.3103e-09
+ mn_jump=0.249367
+ mn_shift_off=1.6284e-09
+ mn_slew_off=1.3103e-10
+ rzn_shift_on=1.82629e-09
+ rzn_slew_on=1.71689e-10
+ rzn_creep_on=1.35426e-09
+ rzn_jump=0.930996
+ rzn_shift_off=1.4254e-09
+ rzn_slew_off=3.67499e-10
+ shunt_g_on=0.319775
+ series_g_on=0.0666197
+ shunt_lag=1.16882e-09
+ series_lag=1.32556e-09
+ rzn_release=0.887753
+ rzn_droop=0.0345049
+ mp_lag_off=1e-11
+ mp_g_on=0.0096647
+ mp_lag=1e-11
+ mp_i_sat=0.022322
+ rzp_lag_off=1.28924e-09
+ rzp_g_on=0.013497
+ rzp_lag=1.09991e-09
+ rzp_i_sat=0.0248381
+ mn_lag_off=1e-11
+ mn_g_on=0.0157532
+ mn_lag=1e-11
+ mn_i_sat=0.016506
+ rzn_lag_off=1.16251e-10
+ rzn_g_on=0.0205234
+ rzn_lag=1e-11
+ rzn_i_sat=0.0455118
+ c_out=2e-12
+ c_xr=1e-12
+ g_off=1e-09
+ threshold=0.25
+ knee=0.02
+ i_floor=1e-12
+ c_rail=1.5e-11
+ c_pin=1e-14
+ i_vdd=2e-05
+ i_shift=5e-05
+ r_iref=60000
+ logic_width=0.05
+ lag_switch=0.02
+ regen=0.03
+ release_knee=0.002
+ rzn_hold=0.001
+ g_state=0.001
+ )
