Design review findings
======================

The channel plan was reviewed twice before design work. The reviewers worked concrete cases
from the kit's model cards and the plan, so every failing case below is an estimate from that
reading. Each row gives the case, its severity, the fix that went into the design, and the bench or
test that covers it. The bench figures themselves are in the datasheet.

Severity is *high* where the case breaks a row of the specification or the function, and *medium*
where it costs margin or power.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - An NRZ burst, a very short RZ slot, or a reset or fire in mid-burst lets receive start with
       OUT near a rail. RZN then pulls XR and RXN below ground and the series switch sees 2.7 V.
     - high
     - Every entry into receive runs a fixed return with tx high (RZN 5 clocks, RZP 5 clocks, both
       pairs 2 clocks). Reset goes to the sleep state, and fire is ignored while busy.
     - Icarus test ``tests/rtl/np_timing_tb.sv`` (NRZ, reset and fire in mid-burst); ``modes``
       bench with the project rows ``modes_feedthrough`` and ``modes_stress_*``
   * - D2
     - A dead clock added between slots makes a pw = rzw = 5 cycle 24 clocks long, so the power
       row would be taken at 6.25 MHz.
     - high
     - Slots keep their programmed width and each on command starts one clock into its slot.
       Widths of 1 fire nothing.
     - Icarus test (period at pw = rzw = 5, 2 and 31); project rows ``burst_rate`` and
       ``power_rate`` on the output's pulse rate
   * - D3
     - A pair that changes state with the shunt off dumps its MIM charge into RXN (0.24 to 0.47 V
       at tt).
     - high
     - Pairs change state only while tx holds XR at GND. tx rises one clock before the pairs
       turn off, and both pairs are on for 2 clocks before tx falls.
     - ``burst`` bench, ``feedthrough_mv`` from each tx rise to 500 ns after its fall
   * - D4
     - An RZN driver inside the HVSS domain clamps RZN's gate near 0 V, so OUT stalls near
       -0.7 V.
     - high
     - RZN's driver is one nfet_g5v0d10v5 in its own p-well tied to its source XN, gate at GND.
       Its body diode releases the gate to about -0.7 V while the common node sits near HVSS.
     - ``burst`` bench, ``rzn_vgs_on_v`` and ``rz_residual_mv``; ``ron`` bench after a burst
   * - D5
     - Turning RZN off drags its common node to -5.3 to -5.5 V, so the next positive phase puts up
       to 10.5 V across RZN's OUT-side device.
     - high
     - RZN's common node gets a MIM to GND of about a quarter of its gate MIM.
     - ``burst`` bench, ``s_min_v`` and ``hv_vds_max_v``
   * - D6
     - RZP's off level is one diode above its common node, so at ff_hot 0.1 to 0.3 mA can flow
       from GND to HVSS through RZP in every negative phase.
     - medium
     - The floor is accepted and bounded. RZP's current in the negative phase must stay below
       50 uA at the fast corners.
     - ``burst`` bench, project row ``pair_leak`` at ff_cold and ff_hot
   * - D7
     - Each isolated p-well forms the kit's vertical NPN with its deep n-well. Several pC a cycle
       of junction charge would draw milliamps of collector current.
     - medium
     - Junction charge is held below 1 pC a cycle (RZN's MIM no larger than its hold needs,
       extra common-node capacitance on RZN only). The datasheet estimates the collector current
       as beta times that charge.
     - ``burst`` bench, project row ``well_charge``
   * - D8
     - Output devices sized by 2.2 RC (MN 11 um, MP 31 um) give 17.4 and 15.7 ns edges at ss_hot.
     - high
     - Sized from transients into 22 pF at ss_hot: MN about 20 um and MP about 50 um as the
       first cut.
     - ``burst`` bench ``edge_max_ns``; block bench ``benches/core.sp``
   * - D9
     - The RZ path has 26.7 ns and only about 3.7 V of VGS at +-4.5 V, so a 200 Ohm path leaves
       32 to 52 mV.
     - medium
     - Each RZ path is sized at VGS = abs(HVSS) - 0.8 V with the driver on within 2 ns.
     - ``burst`` bench ``rz_residual_mv`` and ``edge_max_ns``
   * - D10
     - With a 5 Ohm shunt the 20 to 27 mA return peak lifts the shunt's gate-drain voltage to
       2.12 V before any bounce.
     - high
     - The shunt is sized for at most 80 mV at the return peak (2 to 3 Ohm).
     - ``burst`` bench ``lv_vmax_v`` at ff_cold
   * - D11
     - A shifter at 10 uA takes 7 to 10 ns, longer than the 6.67 ns dead clock.
     - high
     - Each shifter runs at about 50 uA while active, with a target delay below 3 ns at ss_cold.
     - ``burst`` bench ``shoot_nc``; ``mismatch`` bench ``delay_ns``; block bench
       ``benches/shifters.sp``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The rows are judged on the schematic core while only one row of the core's own
       configuration sees the extracted netlist, so 30 fF of layout on RZP's floating gate could
       turn RZP on in every negative phase without any row failing.
     - high
     - The core is drawn (``layout/np_core.tcl``), and the channel configuration gives np_core its
       layout, so every transistor row runs on the netlist extracted in the same run. A missing
       layout fails the run.
     - every row of ``signoff/notchpulser.toml``; planted layout fault ``gp_under_out`` (RZP's gate
       strapped under OUT passes DRC and LVS and fails ``core_pair_leak``)
   * - S2
     - A 500 ns reset from the negative phase leaves OUT near -1.3 V. RZN cannot turn on there,
       and RZP's gate then rises to HVDD with about 6.2 V across its OUT-side device.
     - high
     - After reset release the generator holds tx high and every HV switch off for 256 clocks
       (1.7 us) before the return.
     - Icarus test (reset in mid-burst); ``modes`` bench, 500 ns reset in the negative phase,
       project row ``modes_reset_at_rail`` to keep the case exercised
   * - S3
     - With the pairs' deep n-well at HVDD the vertical NPN of each p-well sees 10 V from
       collector to emitter in every negative phase.
     - high
     - The deep n-well under the pairs and RZN's driver is tied to GND.
     - ``burst`` and ``modes`` benches, project rows ``npn_vce`` and ``modes_npn_vce``
   * - S4
     - A burst fired at sleep release runs before the shifters have their bias, so a slow shifter
       can leave RZP on while MN pulls OUT down.
     - high
     - After SLEEP falls the generator holds tx high and every HV switch off for 32 clocks and
       remembers a fire received meanwhile.
     - Icarus test (fire at sleep release); ``wake`` bench with project rows ``wake_stress_*``
   * - S5
     - With start = 0 the first positive slot opened on the clock that turned the pairs off, so MP
       could turn on while RZP's gate was still discharging.
     - high
     - The start counter runs only once the pairs are commanded off, so up rises at least one
       clock after the pairs fall.
     - Icarus test (start = 0 from receive); ``burst`` bench, second burst at start = 0

Review of the first channel on transistors
------------------------------------------

The first landing was read as netlists and waveforms and its benches were rerun at the five
locked corners. Each finding names the run that showed it (schematic netlists) and the test or run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - RZN was off in every receive state (VGS 0.80 V after the return at tt, burst bench), because
       the return turned it off for RZP's step and released it with its common node at GND.
     - high
     - RZN's command stays asserted through the whole return (RZN for 5 clocks, then both pairs for
       7), so RZN enters receive with the VGS of its RZ slot.
     - Icarus test (return order after a burst, after reset and after wake-up); ``burst`` bench
       ``rzn_vgs_receive_v``; ``ron`` bench ``ron_ohm``
   * - R2
     - Receive-state power was large and unreported (664 uW at tt, ``ron`` bench).
     - medium
     - It is printed and stated in the README. A shifter that latches its output is later work.
     - ``ron`` bench ``rx_power_uw`` (no bound); ``ron_wake_ohm`` with the project row
       ``ron_wake``
   * - R3
     - The tub junctions and vertical NPNs were in no simulation, while the common nodes rise
       0.85 to 0.93 V above the deep n-well tie.
     - high
     - A parasitic bench adds the kit's tub diodes (without their picoohm series resistance), the
       NPNs at every n+ diffusion in an isolated p-well and the substrate PNP at RZP's driver, at
       the drawn areas, to the whole-channel burst.
     - ``parasitic`` bench at tt and ss_hot, project rows ``parasitic_*``
   * - R4
     - Thin stress margins set by the rails ringing against the package on an NRZ edge (2.157 V
       and 5.32 V in the ``modes`` bench at ff_cold).
     - medium
     - MP and MN turn on through resistor-limited gate drives, which lowers the di/dt that rings
       the rails. The package model is unchanged.
     - project rows ``margin_*`` (2.10 V and 5.30 V) on the ``burst``, ``modes`` and ``wake``
       benches
   * - R5
     - Every deck named the kit by an absolute path.
     - low
     - Decks name no absolute path and signoff supplies the models.
     - ``tests/test_benches.py``
   * - R6
     - ``make demo`` reported an ignored error on every run and rewrote a committed plot.
     - low
     - The demo judges its run by the log and the raw file, and plots under build/. ``make plots``
       refreshes the committed plot.
     - ``tests/test_plot.py``; ``make demo`` in a clean clone
   * - R7
     - Two block decks ran only by hand.
     - low
     - ``benches/core.sp`` is the bench of the core's own configuration, through measure/.
       ``benches/shifters.sp`` is run at the crossed corners and stays for the model's fit.
     - ``signoff/np_core.toml``; ``make crossed``
   * - R8
     - RZP's driver forward-biased its own p+ drain (the substrate PNP's emitter) at every RZP
       turn-off, 5.96 pC at tt.
     - medium
     - The RZP shifter lets DP fall only as fast as the driver's channel can follow, and a
       substrate-injection figure counts every p+ diffusion in a moving n-well.
     - ``burst`` bench ``injection_pc`` with the project row ``substrate_injection``;
       ``parasitic`` bench ``pnp_charge_pc``. Both still miss their 1 pC bound (see
       ``signoff/pending``)
   * - R9
     - The crowbar figure could not fail (ngspice gives the kit's [id] as a magnitude), and no
       figure held a pair against its own rail's driver. RZP carried 144 uA peak in the first up
       slot of a start = 0 burst.
     - high
     - Each current's direction comes from the terminal voltages. Both pairs are held in both
       pulse slots, the generator waits 12 clocks after the pairs turn off, and the wake bench
       starts from a sleep entered from receive.
     - ``tests/test_currents.py`` (a raw file that ngspice wrote); project rows ``pair_leak``,
       ``wake_pair_leak`` and ``shoot_through``; a planted one-clock overlap of up and RZP moved
       ``shoot_nc`` from 0.0029 to 0.044 nC a cycle at tt (schematic, patched copy)

Switch states in the burst at tt
--------------------------------

The burst and wake benches of a ``make check`` run on the commit "Shifters bench on the new MN
output, parasitic margin rows at the bench's corners, open items brought up to date" were read as
waveforms at tt (extracted core, schematic shifters), before RZP's gate clamp was widened. The gate
drive of each switch was taken against its electrical source in every state of the plan's switch
table, in receive and in sleep too. The burst of the CI run on the commit "README names the channel
model" was read again at tt for OUT, XR, RXN, PG, the VGS of both pairs, the shunt and series gates
and the six commands, and each of those switches holds the state below. The model's burst in the
model bench of that run follows the transistors' OUT at tt, and its RXN carries none of the
transistors' charge injection (up to 17 mV at the TX edges), which the model does not represent.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - state (time in the burst bench)
     - MP
     - MN
     - RZP
     - RZN
     - shunt
     - series
   * - sleep (50 ns)
     - 0 V
     - 0 V
     - 0 V
     - -5.0 V
     - 1.80 V
     - 0 V
   * - receive before the first burst (500 ns)
     - 0 V
     - 0 V
     - 5.00 V
     - -0.44 V
     - 0 V
     - 1.80 V
   * - positive phase, first cycle (845 ns)
     - 4.96 V
     - 0 V
     - 0.71 V
     - -2.25 V
     - 1.80 V
     - 0 V
   * - RZ after positive (880 ns)
     - 0 V
     - 0 V
     - 4.98 V
     - -2.22 V
     - 1.80 V
     - 0 V
   * - negative phase (915 ns)
     - 0 V
     - 5.00 V
     - 0.51 V
     - -0.03 V
     - 1.80 V
     - 0 V
   * - RZ after negative (950 ns)
     - 0 V
     - 0 V
     - 0 V
     - 2.75 V
     - 1.80 V
     - 0 V
   * - receive after a burst (1700 ns)
     - 0 V
     - 0 V
     - 5.00 V
     - 2.78 V
     - 0 V
     - 1.80 V
   * - sleep entered from receive (wake bench, 930 to 1295 ns)
     - 0 V
     - 0 V
     - 0.93 to 0.62 V
     - -0.39 V
     - 1.80 V
     - 0 V

Every switch is in the table's state, with one reservation. RZP's "off" after it has been on is
its driver's floor, 0.62 to 0.93 V above its common node, which is at the g5v0d10v5 nfet's
threshold. It holds there in the first positive phase after receive (0.71 V, where RZP carries
12.5 uA at tt and 15.4 uA at ff_hot, project row ``pair_leak``), through every arming hold, and
through sleep entered from receive. From the second cycle on, the clamp has shorted RZP's gate to
its common node in the negative phase, and RZP sits at 0 V in the positive phase. The same floor
left RZP conducting for a few nanoseconds after MN turned on at each fall, which broke the crowbar
row on the extracted core. RZP's gate clamp is now 8 um instead of 2 um and empties the gate in
that time, so ``shoot_through`` is met. The floor's charge still leaves through the drain junction
of RZP's driver, which is the open row ``substrate_injection``, and a driver that empties the gate
completely would close it.

Review of the model, the logic bench and the flow
-------------------------------------------------

The channel model, its fit, the logic bench and the flow were read against the channel's own runs
when they were added. Each finding names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The shifters bench loaded RZP's shifter with a 5 um driver on 2 pF, while the drawn core has
       24 um on 3 pF, so DP rose in 0.13 ns on the bench and in about 8 ns in the channel. The
       model fitted to it was 14.5 % fast on RZP's return at ss_hot (``model`` bench, first cut,
       against the extracted core).
     - medium
     - The shifters bench carries the core's driver sizes and gate loads, and the model's shifter
       output is a fast and a slow lag.
     - row ``model_agreement``
   * - M2
     - The positive pulse is about 1.3 ns wider than the negative one at half swing (33.9 and
       32.6 ns at tt, transistors with the extracted core, ``model`` bench), because MP's soft turn-on delays the rise
       more than MN's delays the fall. HD2 of the 63-cycle burst is -27 dBc at every corner on the
       model (``make records``).
     - medium
     - None yet. The specification sets no bound on HD2. Matching the two turn-on delays would
       lower it, and the long records show the effect of any such change.
     - ``make records`` (doc/model_records.md)
   * - M3
     - MN drawn at half its width gives a 14.66 ns edge at ss_hot on transistors (extracted core), inside the 15 ns
       edge row, so the row alone does not catch that slip (hand run on a patched copy, ``model``
       bench).
     - medium
     - None needed in the design. The planted circuit fault is a slip in the HVSS shifter's release
       pull-up, which the model's own edge row catches.
     - row ``model_edge_time`` and its fault
   * - L1
     - A slot of two or three clocks drives its path for less time than the shifter's delay and the
       output edge take, so OUT reaches only 0.8 to 3 V at pw = 2 (``logic`` bench at tt, model).
       Full pulses need pw of four clocks or more.
     - medium
     - np_timing keeps pw = 2 as its least legal value. The logic bench checks such slots for the
       direction OUT moves in, and the datasheet gives the least pw for a full pulse.
     - ``logic`` bench
   * - L2
     - The routed generator keeps 0.031 ns of setup slack at the slow corner with the 5 % derate
       (``flow`` bench, routed layout). The worst path runs from the ncyc pins through a 1.17 ns hold buffer,
       which the flow adds because the input's least delay is 0, and eight logic levels into the
       down register.
     - medium
     - None yet. Registering the configuration pins at fire, or a least input delay that the pins'
       own drivers guarantee, would add margin.
     - row ``flow_slack_slow``

Changes made during design
--------------------------

These changes depart from the reviewed plan. They have not been through an independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - reason
     - covered by
   * - RZP's gate has a clamp nfet to its common node, gate at GND
     - The plan's lone pfet driver left about 1 V of VGS on RZP in the negative phase, and RZP
       carried 309 uA from GND to HVSS (D6; core block bench, ss 85 C, schematic).
     - project row ``pair_leak``; ``burst`` bench ``hv_vgs_max_v``
   * - RZP's gate clamp widened from 2 um to 8 um
     - On the extracted core RZP's gate still sat 1.2 V above its common node when MN turned on,
       and the 2 um clamp took about 4 ns to empty it, so 0.0145 nC a cycle passed from GND to
       HVSS at ss_hot (``burst`` bench, extracted core).
     - project row ``shoot_through``
   * - MP and MN turned on through resistor-limited gate drives, RZP's shifter with a slower fall
       and a weaker pull-up
     - R4 and R8 above, and the edge-spread stretch row (three recorded attempts in the design
       failures record)
     - project rows ``margin_*`` and ``substrate_injection``; ``burst`` bench ``edge_spread_pct``
   * - Deep n-well under the pairs and RZN's driver at GND, not HVDD
     - S3
     - project rows ``npn_vce`` and ``modes_npn_vce``
   * - RZN's common-node MIM is a third of its gate MIM, not a quarter
     - A quarter left the common node at -4.78 V at ss 85 C, +-4.5 V (D5; core block bench,
       schematic).
     - ``burst`` bench ``s_min_v`` and ``hv_vds_max_v``
   * - MIM decoupling and a damped MIM snubber on every rail inside the core and the shifters
     - The package inductance of 2 nH rang the rails by 0.2 to 0.35 V when the shifters switched
       (shifters bench), and an NRZ edge rang HVDD to 5.58 V (``modes`` bench, ff_cold, schematic).
     - every stress row
   * - Tub junction diodes left out of the schematics
     - The kit's models for them stall ngspice and add milliamps of numerical noise.
     - none; the leakage they would add is in the nanoamp range
