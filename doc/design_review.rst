.. ---------------------------------------------------------------------------
.. design_review.rst   failing cases found in the plan, and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Result
=========

The plan was reviewed against the specification before design work started,
and each case below was worked through it and fixed in the plan. A second
review added cases R1 to R4, which were checked by simulation once the
circuit existed. The review of the first cut on transistors added R5 to R7,
which changed the core's topology (AC-coupled injection and a temperature
following Colpitts tail). The changed plan was then reviewed once more by a
reviewer who read only the specification and the changed plan and worked
its cases by hand, which gave C1 to C4. The block benches run once at the
crossed corners (fast HBTs hot at 3.0 V, slow against fast passives and the
reverse, sf and fs MOS) gave X1 and X2, and the mismatch samples of the
function bench gave M1. A run that changes the band code on a running
macro gave B1. A tank-injection form (``doc/corner_budget.rst``, Sections 5 and 6) was
reviewed by a reviewer who read only the specification and that plan, and
worked its cases by hand, which gave T1 to T6. After runs on transistors
the reviewed form (taps at half the line, 55 pH chokes, an input match) was
changed into the built one (taps at 20 of 56 pH, 107 pH chokes on a shared
15 ohm return, no match), and each of T1 to T6 says how the built form
answers it. The weak bench at slow_hot gave K1, whose fix replaced the
Colpitts tail's delta-Vbe feed with a constant one, and that changed plan
was reviewed in the same way, which gave K2 to K4. No limit of the
specification was eased.

The table below gives each failing case, its severity, the fix taken and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Headroom. An emitter at 0.65 V puts the Colpitts base above its 1.5 V
       collector at slow_cold, so Q1 saturates every cycle.
     - blocks the design
     - Stack built down from VCORE: VB_OSC at 0.90 VCORE (1.35 V), emitter
       0.36 to 0.48 V, C2 (150 fF) large against the emitter side of the tank.
     - Every RF bench prints Q1's forward base-collector voltage
       (``q1_vbc_fwd_v``) and the pair's lowest collector-emitter voltage
       (``pair_vce_min_v``).
   * - 2
     - Third harmonic. At the first pair bias the lock half-width falls far
       short of the band plan.
     - blocks the design
     - Pair biased near 0.89 V, above the third-harmonic null found at
       0.70 V (``doc/failures/pair-bias-null.rst``); loaded Q lowered by RT.
     - Lock bench at every corner, model bench lock edges at tt.
   * - 3
     - Drive shifts the locked centre through the pair's rectified current in
       Q1.
     - fails Locking
     - Band code found with 0 dBm applied and committed per corner
       (``benches/band_codes.txt``), read by every bench.
     - ``make bands``; lock row at every corner.
   * - 4
     - Code coverage and integration error: steps of 2.3 to 2.8 GHz, and
       Gear integration lowers a 77 GHz oscillation by 0.37 GHz.
     - fails weak_lock, then Locking
     - Trapezoidal integration, 0.2 ps largest step, in every RF bench.
     - weak and lock rows; ``make halfstep`` rechecks one frequency a corner
       at 0.1 ps.
   * - 5
     - A dead core passes: a core below oscillation, driven at 3f, shows a
       steady phase.
     - blocks the design
     - Locked also needs a free-running tank amplitude of 0.2 V peak at that
       code. Start-up is timed to that amplitude, and a code that never
       reaches it prints 1000 ns.
     - Planted fault ``tests/faults/osc_starved.patch`` fails osc_startup.
   * - 6
     - Start-up stress unseen, because an undriven symmetric core never starts
       in ngspice.
     - blocks two rows
     - ldo_startup runs a coarse pass of the VIN ramp, then a fine pass kicked
       5 ns before the VCORE maximum from the state of the coarse pass.
     - ldo_startup bench, rows vce_peak_startup and lv_voltage_startup.
   * - 7
     - Load and power: the driven pair's current flows through the
       regulator.
     - fails power
     - Full load 60 mA, currents taken with the input applied.
     - ``lock.power_mw``; ldo_pm at 60 mA.
   * - 8
     - Supply rejection at 100 MHz with 100 pF on VCORE.
     - fails Neighbour
     - 390 pF of cap_cmim on VCORE and a 3 pF gate capacitor to VIN on the
       pass device (``doc/ldo.rst``); VB_OSC and VB_CAS filtered, VB_PAIR and
       VB_BUF from VIN-fed replicas.
     - Neighbour row; ldo_pm at 1 mA.
   * - 9
     - Run time of the sign-off on two cores.
     - blocks CI
     - Code table read by the benches, neighbour as two short runs, the
       fault aimed at the freerun bench, KLU in the transients.
     - CPU time of each bench in the README.
   * - 10
     - Bank switch voltage with the channel at 0 V.
     - fails lv_voltage
     - Gate at 0.977 of the BAND level (2.4 and 100 kohm) with 200 fF to
       VSS, channel held at 0.1 V (``doc/failures/bank-gate-voltage.rst``,
       ``doc/failures/bank-channel-bias-droop.rst``).
     - lv_voltage and lv_voltage_freerun rows.
   * - 11
     - Fundamental feed-through: Q1 carries the pair's 25.7 GHz current to
       the collector.
     - fails Purity
     - Buffer emitter network resonant at 26 GHz, a notch at the input
       frequency (``doc/failures/buf-emitter-notch.rst``).
     - purity_fundamental row at every corner.
   * - B1
     - Band code changed on a running macro, locked at tt. Both bank
       switches share the channel bias VCH, and a switch that turns off
       pulls VCH down through its feeds, so the switch that stays on
       reached 1.223 V from gate to channel.
     - fails the sg13_lv rating
     - VCH raised from 0.05 to 0.1 V and its cap doubled to 1 pF; 1.171 V
       on the extracted core (``doc/failures/bank-channel-bias-droop.rst``).
     - Row lv_voltage_band_change, band_change bench at tt.
   * - K1
     - Weak input at slow_hot, code 0 free at 75.62 GHz, did not lock at
       77.0 GHz with -6 dBm (1621 degrees in the window). The PTAT tail was
       largest at 125 C, so the tank swung 0.665 V there while the pair
       gave only 1.40 mA of I3.
     - fails Weak input at slow_hot
     - Tail feed MPO made 38 units of the PMOS mirror cell on PGATE,
       0.77 mA at every corner; the delta-Vbe cell removed
       (``doc/failures/osc-tail-weak-lock.rst``).
     - Rows weak_lock and weak_drive, weak bench at every corner.
   * - K2
     - The changed feed was run on the table code of each corner only, but
       the band pins can select any code, and code 0 at fast_cold swings
       more than code 3, with 23 mV left to the sg13_lv rating.
     - risk to the sg13_lv rating
     - No change needed if the rows hold: the fast_cold feed falls from
       0.80 to 0.785 mA with the change.
     - freerun bench at every corner, all four codes (vce_peak_freerun,
       lv_voltage_freerun).
   * - K3
     - The carrier falls by up to 3.2 dB at slow_hot while the pair's
       25.7 and 51.4 GHz components do not, so the purity margin shrinks.
     - risk to Purity
     - No change; the first cut's runs gave the 25.7 GHz component at
       -61.1 dBc or less and the 51.4 GHz one at -79.9 dBc or less.
     - Purity rows, lock bench at every corner.
   * - K4
     - At slow_hot the feed must stay below the point where code 0 stops
       locking with -6 dBm and above the point where code 3 no longer
       reaches 0.2 V, and the mirror's error moves it by a few percent.
     - risk to Weak input or start-up at slow_hot
     - Feed swept at slow_hot: code 3 reaches 0.2 V from 34.2 units, code
       0 locks up to 40 units and not at 42. 38 units sits about 9% from
       either edge.
     - osc_startup and weak_lock rows at slow_hot; no mismatch run covers
       the window.
   * - R1
     - The locking, purity, drive and weak-input rows could pass on the
       schematic while the drawn core has more tank capacitance.
     - fails Locking on silicon
     - The core is drawn (``layout/ilft_core.tcl``), and ``signoff/ilft.toml``
       lists it with its layout and no estimated wire loads, so every RF
       bench of ilft, the band search included, simulates the extracted
       core. The tank lines were re-centred from 60 to 57 pH for the drawn
       base bus.
     - ``signoff run signoff/ilft_core.toml`` (DRC, LVS, extraction,
       core_startup); the cells.spice of every ilft run.
   * - R2
     - Injection, current and lock-width budgets contradict each other.
     - fails weak_lock
     - Checked on a joint pair-and-oscillator deck with ideal bias before
       block design (not kept); the pair bias was moved (case 2) and the tail
       set by RE. On the whole macro the lock range at tt is 3.47 GHz, so the
       budgets close at tt but not yet at every corner.
     - weak row; model bench lock range at tt.
   * - R3
     - VCORE above the HBT rating when VIN rises before IBIAS.
     - fails vce_peak_startup on silicon
     - Pull-up holding the pass gate at VIN until the regulator's first stage
       is biased (``doc/ldo.rst``); bias outputs switched off without IBIAS.
     - ldo_startup bench, case ``late`` (IBIAS and VREF 20 us after the
       ramp), its peaks in vce_peak_v and lv_vmax_v.
   * - R4
     - The lock detector calls a core beating at 2 GHz locked when its phase
       is taken in 0.5 ns slices.
     - false pass
     - Phase taken in slices of one input period.
     - ``tests/test_measure.py``: pulled oscillators beating at 2.0 and
       4.0 GHz are reported unlocked.
   * - R5
     - Lock is judged on a supply that has not settled: the pair's DC
       current rose by about 3 mA with drive, VCORE sagged 78 mV through the
       lock window and recovered only after some 280 ns.
     - false pass
     - The pair runs from a tail source (Q9A, Q9B), so its DC current is
       6.61 mA a side at 0, -3 and -6 dBm (pair bench, tt). The lock window
       opens 5 ns after the input, and every driven run prints
       ``vcore_move_mv``, the movement of VCORE across the window.
     - ``vcore_move_mv`` of the lock, function and weak benches.
   * - R6
     - The stack fails its own trigger: the pair's lowest collector-emitter
       voltage was 0.195 V at tt and 0.20 V at slow_cold (0.3 V set), Q1's
       base-collector junction was forward by 0.44 V, and the pair's
       rectified current moved the locked centre through Q1.
     - blocks the design
     - AC-coupled injection: the pair's collectors return to VCORE through
       107 pH choke lines and couple to the Colpitts emitters through
       0.3 pF. Decided by the corner budget (``doc/corner_budget.rst``): the
       stack left slow_hot without start-up at any code, and the coupled
       form starts every code at every corner.
     - ``pair_vce_min_v`` and ``q1_vbc_fwd_v`` of every RF bench; freerun
       at every corner.
   * - R7
     - The oscillation amplitude follows the loop gain, which is two to
       three times larger at fast_cold than at slow_hot, and the lock range
       falls as the amplitude rises (``doc/failures/osc-amplitude-lock-range.rst``).
     - fails Locking at fast_cold
     - Colpitts tail from a PTAT delta-Vbe cell in the bias generator,
       later replaced by a constant feed (K1).
     - Lock and bands benches at every corner.
   * - C1
     - slow_hot code 0 is the highest code, and its lock reaches 77.1 GHz
       but not 78.0 GHz with 0 dBm, nor 77.0 GHz with -6 dBm. The pair's I3
       at slow_hot is 2.64 mA at 0 dBm and 0.80 mA at -6 dBm against 4.0 and
       1.9 mA at tt (pair bench).
     - fails Locking and weak input at slow_hot
     - Not fixed. Raising slow_hot code 0 by 1.2 GHz without moving
       fast_cold code 3 needs about 20% more bank capacitance, which stops
       code 3 from starting at slow_hot. Listed in ``signoff/pending``.
     - Lock and weak benches at slow_hot; ``make bands``.
   * - C2
     - The 107 pH choke and the 0.3 pF coupling capacitor resonate near
       28 GHz, so the pair's fundamental, about three times its I3, reaches
       the Colpitts emitters almost unattenuated.
     - purity unproven
     - Not changed. The purity rows are run at every corner, and the
       fundamental at the output stayed 40 dB or more under the carrier in
       every locked run of the band search.
     - purity_fundamental and purity_second rows at every corner.
   * - C3
     - The pair's current pulses reach about 29 mA in an Nx=4 device, above
       the model's 3 mA per emitter, so I3 is extrapolated.
     - minor
     - Not changed: Nx=6 and 8 were tried and gave less I3 at tt, slow_hot
       and fast_cold with the choke retuned (pair with its emitters held,
       exploratory runs, not kept). Stated in ``doc/corner_budget.rst``.
     - pair bench.
   * - C4
     - The tail devices Q9 and Q10 sit near 0.4 V collector-emitter at
       slow_cold, the lower end of the model's range.
     - minor
     - None within 1.5 V. Their collector-emitter voltages are among the
       stress figures of every RF bench.
     - ``vce_peak_v`` probes of Q9A, Q9B, Q10A and Q10B.
   * - X1
     - Crossed corner slow_fastpassive (ss MOS, wcs HBTs, bcs passives,
       3.0 V, 125 C): the pair injects 2.31 mA at 0 dBm and 0.66 mA at
       -6 dBm, as little as at slow_hot.
     - weak lock unproven there
     - Closed with the constant tail feed (K1). The band search of
       ``make crossed`` now runs at the crossings: code 1 locks 75.5 to
       78.5 GHz with -9.17 dBm out at worst, and 77.0 GHz with -6 dBm
       (the pair bench gives 1.30 mA of I3 there).
     - ``make crossed`` (``doc/records/crossed.txt``); weak row at slow_hot.
   * - X2
     - Crossed corner fast_hot_low (ff, 3.0 V, 125 C): the tank swings 0.82
       to 1.00 V, the largest of any corner, where the lock range narrows
       (R7).
     - lock range unproven there
     - Closed with the constant tail feed (K1), which takes the swing there
       to 0.50 to 0.65 V. Code 3 locks 75.5 to 78.5 GHz with 0 dBm and
       77.0 GHz with -6 dBm (band search of ``make crossed``).
     - ``make crossed`` (``doc/records/crossed.txt``).
   * - M1
     - Mismatch at tt: the kit gives every npn13G2 instance a 10% sigma
       emitter area, and the bias replicas QP and QPT are single Nx=1
       instances at about 1 mA. Sample 4's VB_TAIL sits 17.6 mV high, its
       tank swings 0.89 V and it does not lock at 77.1 GHz. Sample 8's
       VB_PAIR sits 23 mV high and one npn13G2 reaches 1.611 V.
     - fails vce_peak_mismatch (purity_mismatch before the taps)
     - Not changed. Replicas split into four instances halved the spread
       of VB_TAIL on the operating point but lost the operating point at
       slow_cold. On the tap core QP alone as four instances brought every
       sample under 1.6 V, but the start-up bench's fine pass at slow_hot
       could not start on it, so it was reverted
       (``doc/failures/bias-replica-mismatch.rst``).
     - Function bench, 8 samples at tt in CI; ``make mismatch``
       (``doc/records/mismatch.txt``) at tt and slow_hot.
   * - T1
     - Weak input at slow_hot: the tap plan's own numbers put the -6 dBm
       injection at least half the 0 dBm one, so the miss is nearer 0.5 to
       1.5 GHz than the 2.5 GHz of the free-running offset, and the band
       search has no -6 dBm condition, so it can pick a code that fails
       weak input at tt or slow_cold.
     - fails weak_lock
     - Not fixed. With the taps at 20 of 56 pH, code 0 at slow_hot runs
       free at 75.58 GHz and -6 dBm at 77.0 GHz still did not lock. The
       band search keeps its 0 dBm conditions, and the weak row at every
       corner shows whether the chosen code also holds -6 dBm.
     - weak row at every corner; ``signoff/pending``.
   * - T2
     - The match's 500 pH line across the inputs, worked by hand without
       its end capacitance, gives |Gamma| 0.94, and the sweep stops short
       of the 25.17 and 26.17 GHz inputs of the 75.5 and 78.5 GHz points.
     - minor
     - The .ac runs of the whole macro include the line model's 70 fF at
       each end, and give |Gamma| 0.17 at tt. The match is not built.
     - ``doc/corner_budget.rst``, Section 6.
   * - T3
     - The tap returns through the 0.3 pF capacitor and the choke to
       VCORE, a common-mode loop near 75 to 85 GHz, and each half is a full
       Colpitts, so the tank may oscillate in common mode.
     - possible blocker
     - The two chokes return through one shared 15 ohm rppd, which damps
       the common mode and is never crossed by the differential current.
       No stability analysis at TP and TN was run. A capacitor from BT to
       VSS did start a common-mode oscillation at 79.3 GHz
       (``doc/failures/tank-tap-common-mode.rst``), and BT keeps none.
     - freerun and core_freerun at every code and corner (differential
       start-up); lv and vce rows.
   * - T4
     - The pair's base swings above its collector near the current peak,
       so its base-collector junction is forward biased, and its peaks
       exceed the model's 3 mA an emitter.
     - risk to I3, Locking and Purity
     - Not changed. The lock bench at tt prints the pair's lowest
       collector-emitter voltage, 0.149 V, and Q1's forward base-collector
       voltage, 0.55 V (``signoff sim`` of the lock bench at tt). No row
       reads either.
     - ``pair_vce_min_v`` and ``q1_vbc_fwd_v`` of every RF bench.
   * - T5
     - The neutralisation margin at slow_cold is about 1 fF, and the drawn
       cross routes add coupling.
     - minor, stability risk
     - Not changed. The .ac runs of the drawn core with its lines give a
       net tank conductance of -0.91 mS at slow_cold code 3, and every
       code starts, but the pair's own collector admittance was not
       extracted from the drawn routes.
     - freerun at every code and corner; function bench mismatch samples.
   * - T6
     - Arithmetic in the plan: C2 of 65 fF is 32 ohm at 77 GHz, and the
       bank's middle step is 1.15 times the mean, so four codes across
       8.5 GHz need h of 2.7 GHz rather than 2.6 GHz.
     - minor
     - ``doc/corner_budget.rst`` gives both figures.
     - ``doc/corner_budget.rst``.
