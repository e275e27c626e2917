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
waveforms at tt (extracted core, schematic shifters), and the gate drive of each switch was taken
against its electrical source in every state of the plan's switch table, in receive and in sleep
too. After the core was redrawn for its currents, RZP's gate MIM was cut and the shifters gained
their power-up hold, the burst of ``make demo`` in a fresh clone of the commit "RZP's shifter keeps
b with HVDD as the rail ramps" was read again at tt for OUT, XR, RXN, PG, NG, both pairs' VGS, the
shunt and series gates and the six commands. The table gives that reading, and its last row the
earlier wake-bench reading. The model's burst in the model bench follows the transistors' OUT at
tt, and its RXN carries none of the transistors' charge injection (up to 17 mV at the TX edges),
which the model does not represent.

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
     - -5.00 V
     - 1.80 V
     - 0 V
   * - receive before the first burst (500 ns)
     - 0 V
     - 0 V
     - 5.00 V
     - -0.96 V
     - 0 V
     - 1.80 V
   * - positive phase, first cycle (845 ns)
     - 4.93 V
     - 0 V
     - 0.59 V
     - -2.34 V
     - 1.80 V
     - 0 V
   * - RZ after positive (880 ns)
     - 0 V
     - 0 V
     - 4.88 V
     - -2.28 V
     - 1.80 V
     - 0 V
   * - negative phase (915 ns)
     - 0 V
     - 5.00 V
     - 0 V
     - -0.68 V
     - 1.80 V
     - 0 V
   * - RZ after negative (950 ns)
     - 0 V
     - 0 V
     - 0 V
     - 2.69 V
     - 1.80 V
     - 0 V
   * - receive after a burst (1700 ns)
     - 0 V
     - 0 V
     - 5.00 V
     - 2.73 V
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
its driver's floor, 0.6 to 0.9 V above its common node, which is at the g5v0d10v5 nfet's
threshold. It holds there in the first positive phase after receive (0.59 V at tt) and through
every arming hold. From the second cycle on, the clamp has shorted RZP's gate to its common node in
the negative phase, and RZP sits at 0 V in the positive phase. With the gate MIM cut to 0.46 pF the
floor's charge is small, and the driver's drain junction passes 0.26 pC a cycle at tt (project row
``substrate_injection``). At the sleep entry that ends the burst bench OUT dips by 70 mV, finding P1
below.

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
     - The routed generator kept 0.031 ns of setup slack at the slow corner with the 5 % derate
       (``flow`` bench, routed layout). The worst path ran from the ncyc pins through a 1.17 ns hold
       buffer, which the flow added because the input's least delay was 0, and eight logic levels
       into the down register.
     - medium
     - The synchronous pins now have a least input delay of 0.5 ns, the burst has a slot counter of
       its own, and the adders are left to ABC. The slow corner's setup slack is 0.700 ns, and its
       worst slack is the reset release's removal check, 0.309 ns (design failures record).
     - rows ``flow_slack_slow`` and ``flow_slack_fast``

Review of the drawn core, the model and the logic
-------------------------------------------------

The landing with the drawn core, the model, the logic's sign-off and the datasheet was read as
netlists, layout and waveforms, from a fresh clone's CI run, the GDS read through KLayout, one edited
ff_cold burst deck and a DC operating point at the five corners. Each row names the run or test that
now covers it. Figures marked CI come from the ``bash .ci/run`` of the commit named in the
datasheet's results (extracted core, schematic shifters).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - Every high-current terminal of the core reached its net through one via1 and one via2 cut.
       With only the shunt's computed wiring (about 36 Ohm) added, the ff_cold burst put 2.33 V
       across the shunt and doubled RXN's excursion.
     - high
     - Via arrays on every level and straps and risers sized from the tech LEF's ratings for each
       switch terminal's current in the burst's settled cycles. The shunt sits between the pairs on
       a metal4 xr plate with its source on the VGND track. The layout script records what it draws,
       and ``measure.wiring`` computes each path's resistance and each terminal's current against
       its rating. The review's ff_cold case, rerun once with the computed wiring lumped into the
       flattened deck (``python3 -m measure.wiring lumped``, outside CI), gives 2.0926 V on the
       1.8 V devices (2.0927 V without), XR from -83.5 to +55.7 mV (-84.5 to +51.7 mV) and 19.87 mV
       of feedthrough (19.87 mV).
     - rows ``wiring_shunt``, ``wiring_paths`` and ``current_rating`` on the ``burst`` bench; the
       planted fault ``shunt_single_via`` (one via2 cut on the shunt's source, caught by
       ``current_rating``); ``tests/test_wiring.py`` counts the drawn cuts in the GDS
   * - R11
     - With VDD absent and the HV rails up, nothing held the HV shifters' state, and at tt MP and MN
       conducted together (17.4 mA from HVDD, OUT at 1.3 V).
     - high
     - Each HV shifter holds its off state from its own rail: a keeper on node a, a device that
       leaks a to its off level only while VDD is absent, and a MOS capacitor that keeps a at its
       off level while the rail ramps. The chip's power-on reset puts the generator in its sleep
       state before VDD collapses.
     - ``powerup_hv``, ``powerup_vdd``, ``powerup_brownout`` and ``powerup_op`` benches at every
       corner, with rows on OUT while VDD is low, the HV rails' current while VDD is 0, stress and
       function
   * - R12
     - rst_n's release and sleep_req reached the next-state logic of many flops directly, so a
       release near a clock edge could load the 32-clock hold instead of the 256-clock one, and a
       sleep_req edge could start a burst with stale configuration.
     - high
     - A reset synchronizer (asserted at once, released on the clock) and a two-flop synchronizer on
       sleep_req. fire and the configuration pins stay synchronous, and flow/constraint.sdc
       constrains them; the datasheet gives their setup and hold times at the pins.
     - Icarus cases releasing reset and moving sleep_req at 0.1 to 0.9 of the clock period and on
       the edge (``tests/rtl/np_timing_tb.sv``); ``logic`` bench; ``flow`` bench figures
       ``pin_setup_ns`` and ``pin_hold_ns``
   * - R13
     - Every tap ring reached metal through one contact on bare li, MN's ring was the core's only
       substrate tie, and the parasitic bench tied the substrate PNP's collector straight to HVSS.
     - medium
     - Every ring strapped in metal1 along its length with contacts at minimum pitch and several
       stacks to its rail, a double ring between MP's n-well and MN, and substrate taps around both
       deep n-wells. Each ring's resistance to its rail is computed from the drawn geometry.
     - ``burst`` bench ring figures; ``parasitic`` bench ties its wells and substrate through them
       (benches/rings.inc, generated from the layout's record, with a test that it is current)
   * - R14
     - The 1.8 V stress figure of every channel bench came from the start of the run, when the
       command pins take their first values, not from the burst.
     - medium
     - Each bench keeps its whole-run figures and also prints ``hv_vgs_max_burst_v`` and
       ``lv_vmax_burst_v`` over its bursts alone. The power-up benches take the start-up event as a
       chip meets it.
     - ``burst``, ``modes``, ``wake`` and ``parasitic`` figures; ``tests/test_channel.py``
   * - R15
     - The README no longer opened with a table of results.
     - medium
     - The README opens with the IP, its block diagram and a table of every specification row,
       generated with the datasheet from the last sign-off run.
     - ``make datasheet``; ``tests/test_sheet.py``
   * - R16
     - ``make demo`` failed in a fresh clone, because it built the RTL but not the drawn core.
     - medium
     - ``make demo`` builds the RTL and the drawn core and installs the Python packages that it
       imports (``make deps``), as ``make check`` does.
     - ``make demo`` and ``bash .ci/run`` run in fresh clones with an empty HOME

Review of receive power and the shifters
----------------------------------------

The landing with the reworked shifters, the power-up benches and the datasheet was read as netlists
and waveforms from a fresh clone's CI run, and the plan's receive budget and timing section were
worked against it. Each row names the run or test that now covers it. The figures of the fixes come
from ``signoff sim signoff/notchpulser.toml BENCH --corner CORNER`` runs during the work (extracted
core, schematic shifters and bias); the datasheet holds the sign-off run's figures. R18, the wiring
of each path up to its pin, comes with the drawing of the shifters and the bias and is not built
here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - np_lslv's on state latched with VDD absent: VDD lost in 20 ns inside a negative slot left MN
       on, OUT at -4.98 V and 293 uA from HVSS until VDD returned (tt), and an operating point
       started from zero could not see it.
     - high
     - np_lslv holds its on state only from VDD, through its command and a clamped pull-up, and
       latches only its off state, so without VDD it has no on state. A MIM kick from a falling VDD
       feeds its mirror from GND and turns it off, and MN's soft output also runs out on a timer
       counted from HVSS. np_lshv is latched on its own rails, and a reservoir charged from VDD
       resets its latch once VDD has fallen below it.
     - benches ``powerup_loss_positive``, ``powerup_loss_negative`` (rst_n pulled low as VDD
       passes 1.62 V) and ``powerup_loss_late`` (rst_n high through three drops) at every corner,
       with rows on the release time, OUT and the HV currents over the last 3 us without VDD,
       stress, RXN, the switches' state and the burst after the return; ``powerup_op_on``, the
       operating point started from every shifter's on state, with the rows of ``powerup_op``
   * - R19
     - At ss_cold MN turned on while RZP still conducted (0.338 mA in RZP's XR-side device), and
       RZP's command reached DP 6.39 ns after it inside the burst.
     - high
     - The latched shifters set and reset through short mirror pulses, and RZP's shifter lifts DP
       through a follower, so every command reaches its output within about 2.5 ns inside the burst
       at ss_cold (burst bench, ``delay_*_ns``). The pair current when MN turns on is not mended:
       RZP's driver leaves gp about 0.9 V above sp in the dead clock, and the clamp acts only once
       sp falls below about -0.9 V, so 0.34 to 0.57 mA still flows for a few nanoseconds. Three
       recorded attempts are in the design failures record; the core's gp off level is the fix.
     - rows ``shifter_delay_up``, ``shifter_delay_down``, ``shifter_delay_rzp``,
       ``shifter_delay_rzn`` (3 ns) and ``pair_peak`` (50 uA, open in signoff/pending) on the
       ``burst`` bench at every corner
   * - R20
     - A brown-out's reset dipped RXN to -118 mV, and no power-up row watched RXN.
     - medium
     - np_lslv's first stage has a 2 um pfet, so at a reset from receive the series switch is off
       before XN falls, and RXN stays within 100 mV in the brown-out bench (81.6 mV at tt, 95.0 mV
       at ss_cold). VDD lost in receive with rst_n still high, outside the datasheet's conditions,
       releases RZN while the series switch's gate still sits near 0.6 V, and RXN follows OUT's dip
       to -255 mV at tt; that row and OUT's own dip at a reset from receive
       (``powerup_brownout_out_low``) are open, with three attempts each in the design failures
       record.
     - an RXN row (150 mV) on every power-up bench at every corner
   * - R21
     - The generator's clock ran through receive and sleep, 1.09 mW at the flow's fast corner with
       every input idle.
     - high
     - np_timing's state, counter and configuration registers run from the kit's integrated clock
       gate (sky130_fd_sc_hd__dlclkp_1), enabled by fire or by any state but receive and sleep;
       the synchronizers, fire's capture and the gate stay on the free clock. The delay from fire
       to the first edge stays a fixed number of clocks.
     - ``flow`` bench rows ``flow_idle_power_slow`` and ``flow_idle_power_fast`` (50 uW at
       150 MHz); Icarus cases through the gated paths (``tests/rtl/np_timing_tb.sv``); ``logic``
       bench
   * - R22
     - The positive pulse had grown 2.9 to 4.1 ns wider than the negative, against 1.3 ns when the
       model's records were made, because RZP's slow turn-on ended every positive pulse late.
     - medium
     - RZP's command reaches DP within the 3 ns of R19, and the burst prints the half-rail width
       difference at every corner (0.73 ns at tt, 0.65 to 1.09 ns over the corners in the CI run of
       89dcd77).
     - ``burst`` bench figure ``width_difference_ns``; ``make records`` (outside CI), rerun with
       the latched shifters: every row passed, and the model's widths differ by 1.7 ns at tt, more
       than the transistors' 0.73 ns (Channel model and its long records, Long records)
   * - W5
     - With the bias off in receive, a fire from receive could find the shifters without current,
       and the first edge's delay would depend on the start count.
     - high
     - np_bias's IREF diode line runs whenever the reference flows and costs the channel nothing;
       the HVSS shifters' pfet line runs only while TX is high and keeps its voltage on a hold
       capacitor in receive, so the first command after a fire finds the tails ready.
     - ``receive`` bench at every corner: a burst at the end of a 200 us receive with the clock
       held, at start 0 and start 7, against bursts fired from a settled bias, with rows on the
       delay shift (50 ps at ss_cold), a clock slip, the pair current at the first up (50 uA), and
       the first burst's edges and function
   * - W7
     - A gated clock in sleep would have turned the first wake after a reset into a 256-clock hold.
     - high
     - The clock gate stays open while ``cold`` is set, so a reset released in sleep clears it on
       the gated clock before the first wake.
     - Icarus cases in ``tests/rtl/np_timing_tb.sv``: reset released with sleep_req high at
       several points of the clock period, then a wake, with a 32-clock hold
   * - W8
     - A leak device cannot release an HV switch within microseconds.
     - high
     - Active releases from each shifter's own rail, as in R17: a reservoir charged from VDD in
       np_lshv and a MIM kick from VDD into np_lslv's mirror; MN's soft output also times out.
     - rows ``powerup_loss_*_release`` (2 us) at every corner
   * - W9
     - Free-running flops put a microwatt logic budget out of reach.
     - medium
     - Fire goes straight into the clock gate's enable, so only the synchronizers, fire's capture and
       the gate run on the free clock.
     - ``flow`` bench rows on the idle power at its slow and fast corners (50 uW)

Findings while building the repairs
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Every turn-off of RZN from receive (sleep entry, a fire, a reset) dips OUT by about 100 mV
       or more, because RZN's gate MIM draws about 3 pC through the pair while it still conducts.
       In a brown-out the reset lands there with VDD below 1.62 V (143 mV at tt).
     - medium
     - None yet (three attempts in the design failures record).
     - row ``powerup_brownout_out_low``, open
   * - P2
     - The series switch's drawn wiring is 8.4 % of its 9 Ohm channel at ff_cold, against 5 %. It
       carries only the echo, so the 0.76 Ohm is a few millivolts at most.
     - medium
     - None yet (three attempts in the design failures record).
     - row ``wiring_paths``, open
   * - P3
     - The 1.8 V stress at ff_cold, 2.093 V against the 2.1 V margin row, is set by the switch
       control's ``receive`` node at the run's start. A compact core with less wiring capacitance on
       that node read 2.108 V.
     - medium
     - The core keeps the longer layout. The burst-window figure ``lv_vmax_burst_v`` shows the
       bursts' own stress beside it.
     - row ``margin_lv_burst``
   * - P4
     - With RZP's gate MIM cut, the planted strap of gp under the OUT bus lifts the core's pair
       leak only to 17 to 27 uA, short of the 50 uA row, so the fault is no longer caught.
     - medium
     - None yet. The design tolerates that slip; a layout slip that breaks a row of the core alone
       and passes DRC and LVS is still to be found.
     - fault ``gp_under_out``, listed miss

   * - P5
     - VDD that falls slowly while RZN is on in receive, with rst_n still high, leaves np_lslv's
       node a at its on level with VDD gone. The kick from VDD is an edge detector: a 10 us fall
       kicks k by only 35 to 41 mV, and node a then has no pull-down but leakage. In a scratch
       copy of the late bench (VDD from 1.8 V to 0 over 10 us at 2.4 us, tt and ss_cold) RZN kept
       its gate 2.7 V (2.4 V) above sp to the end of the run, 3.6 us after VDD reached 0, while
       np_lshv released RZP at VDD near 0.4 V from its reservoir. No current flows and OUT stays
       at 0 (the series switch and the shunt are off without VDD), and MN's drive has its timer,
       but RZN is an HV switch held on without VDD beyond 2 us.
     - medium
     - None yet. A release that senses VDD's level, as np_lshv's reservoir does, needs a signal
       referred to HVSS; listed in signoff/pending.
     - scratch run only, outside CI; no bench yet
   * - P6
     - With VDD up and rst_n released before HVSS, np_lslv latched on as HVSS ramped and put
       2.47 V on the series switch (tt).
     - high
     - A pull-down copying HVSS's ramp current holds node a at HVSS.
     - stress rows of ``powerup_hvss_last`` and ``powerup_hv_last``
   * - P7
     - RXN's +-0.2 V range rests on the testbenches' buf_2 on each command: a reset in receive
       drops RZN as TX rises.
     - low
     - The documents name the buffers and drop a 20 mV claim.
     - row ``powerup_brownout_rxn`` (buf_2 only)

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
   * - RZP's gate MIM cut from 2.96 pF to 0.46 pF
     - What sits on gp when its driver's channel gives out left through the driver's p+ drain into
       the substrate (substrate_injection 1.49 pC and parasitic_substrate_charge 3.48 pC a cycle at
       ss_hot). The driver holds gp while RZP is on and the clamp ties it to its common node in the
       negative phase, so the MIM only keeps gp with sp (three attempts in the design failures
       record).
     - project rows ``substrate_injection`` and ``parasitic_substrate_charge``
   * - RZP's shifter drives DP through a 2 um pull-up, with a 14 um gate capacitor from b to HVDD
     - The small gate made RZP's return the fastest edge (edge spread 54 % at ss_cold). The
       capacitor keeps the power-up hold, which the wide pull-up's gate had carried.
     - stretch row ``edge_match``; ``powerup_*`` rows
   * - Shunt and series switch in a p-well at VGND between the two pairs, on a metal4 XR plate
     - The shunt's XR and VGND wiring came to 0.415 Ohm from the 1.8 V deep n-well, against
       0.3 Ohm.
     - project row ``wiring_shunt``
   * - Tub junction diodes left out of the schematics
     - The kit's models for them stall ngspice and add milliamps of numerical noise.
     - none; the leakage they would add is in the nanoamp range
