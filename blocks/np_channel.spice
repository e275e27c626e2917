* np_channel: one transmit channel, wiring of the core, the four shifters and the bias
* ngspice joins every node called GND to its own ground, in subcircuits too, so the chip ground
* is VGND here and in every block. That keeps the bench's ground feed in the loop.
* Tub junctions (p-well and n-well to deep n-well, deep n-well to substrate) are left out of
* every block. The kit's models for them put picoohms in series and their rounding noise
* swamps the rail currents and stalls ngspice, and Magic's extraction does not produce them.

.include np_core.spice
.include np_lshv.spice
.include np_lslv.spice
.include np_bias.spice

.subckt np_channel HVDD HVSS VDD VGND IREF UP DOWN RZP RZN TX SLEEP OUT RXN

xbias IREF SLEEP TX pbias VDD VGND HVDD HVSS np_bias

* HVDD side: MP gate and RZP driver
xshup UP SLEEP IREF up_z PG VDD VGND HVDD HVSS np_lshv
xshrzp RZP SLEEP IREF DP dp_zb VDD VGND HVDD HVSS np_lshv

* HVSS side: MN gate and RZN driver
xshdn DOWN SLEEP pbias dn_z NG VDD VGND HVDD HVSS np_lslv
xshrzn RZN SLEEP pbias XN xn_zs VDD VGND HVDD HVSS np_lslv

xcore OUT RXN PG NG DP XN TX SLEEP HVDD HVSS VDD VGND np_core

* estimated wire loads
* shifter outputs run about 100 um to the core
cwire_pg PG VGND 15f
cwire_ng NG VGND 15f
cwire_dp DP VGND 15f
cwire_xn XN VGND 15f
* commands and bias run about 50 um
cwire_up UP VGND 8f
cwire_down DOWN VGND 8f
cwire_rzp RZP VGND 8f
cwire_rzn RZN VGND 8f
cwire_tx TX VGND 8f
cwire_sleep SLEEP VGND 8f
cwire_iref IREF VGND 16f
cwire_pbias pbias VGND 16f

.ends np_channel
