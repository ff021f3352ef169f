.. ============================================================================
.. design_notes.rst
.. Design failures met, with cause and fix
.. ============================================================================

====================================
Design notes of the ADC column
====================================

1. Failures and fixes
=====================

Each failure below was met in simulation of the schematic, numbers 1 to 13
while the first whole column was built and the rest while the column was put
into its array. The runs were single benches at single corners (``signoff
sim``, or the bench's command with the same environment) unless the note
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 16 40 40

   * - No.
     - Block
     - Failure and cause
     - Fix
   * - 1
     - pixel_sf
     - With a low-threshold row select (nfet_01v8_lvt 4/0.15) in the
       follower's drain, the drain sat at 1.01 V at ss_cold with the floating
       diffusion at vdd, the follower ran in triode, and its gain at the reset
       level was 0.59 against the 0.75 required.
     - A native row select (nfet_03v3_nvt 4/0.5) keeps the drain within
       0.1 V of vdd, and the gain is 0.885 to 0.890 at every corner.
   * - 2
     - comparator
     - A short output-stage trip device (pfet 1/0.15) tripped about 0.6 V
       below vdd, far above the auto-zero level, so the stage decided on its
       static transfer before the crossing. The delay was -6.4 counts at
       ff_hot and 15.9 at ss_cold.
     - The trip device runs at the input device's current density (pfet 1/1),
       so the trip point follows the auto-zero level.
   * - 3
     - comparator
     - At the planned 1 uA the first stage was too slow: the delay at ss_cold
       was 22 to 29 counts against the 24-count budget.
     - The first stage runs at 2 uA with a 4/1 input device, the same current
       density as 2/1 at 1 uA, so the auto-zero levels are unchanged. The
       column budget allows it: the power bench of the sign-off run on commit
       3c84863 gives 7.4 uW at tt on the schematic, against 15 uW.
   * - 4
     - az_loop bench
     - The loop gain taken as the normalised determinant of the two-node
       admittance matrix never crossed unity, because the switch's
       on-resistance is below 2/gm.
     - The bench takes the return ratio of the input transconductance from
       the same two current injections, treating the non-reciprocal part of
       the admittance matrix as the controlled source.
   * - 5
     - ramp_generator
     - The upward trim range was 14.97 % at ff_hot. Leakage of the short
       (L = 0.15) pull-ups on the trim gates flowed through the closed gate
       switches into iref and starved the reference at code 63.
     - The pull-ups are L = 1 um, and the range is 15.3 % at every corner.
   * - 6
     - ramp_generator
     - The slope at code 32 and tt was 55.87 V/ms, because the integrating
       MIM (4 x 18.3 um) brought the load to 17 pF.
     - The MIM is 4 x 15.4 um, giving 58.59 V/ms.
   * - 7
     - ramp_generator
     - The cascode-gate diode, a single pfet 0.42/20, falls in a model bin
       whose Pclm is negative at ss and 0 C. ngspice stops .noise with a
       fatal parameter check there, though transients run.
     - The diode is a stack of five 0.42/4 devices.
   * - 8
     - conversion bench
     - The digital outputs of d_cosim had the same names as the analog nodes
       that the kit buffers drive, so the nets merged and az sat at 3.2 V.
     - Digital nets carry a d\_ prefix.
   * - 9
     - pixel_fd bench model
     - The hard-reset PMOS lifted the floating diffusion about 30 mV above vdd
       as its gate rose. The reset drain junction then conducted, the floating
       diffusion drooped by up to 8 mV/us at ff_hot, and the reset conversion
       overflowed there.
     - A half-size dummy driven just after the reset gate takes up the
       injected charge, and the reset device is 0.84/0.5 to hold its leakage
       off the floating diffusion. In a rerun of the dark conversion deck at
       ff_hot (schematic) the floating diffusion rests 13 mV below vdd and
       holds within 0.3 mV through the cycle.
   * - 10
     - conversion bench
     - The expected code taken from the column step over the transfer missed
       the floating diffusion's drift between the two decisions and put a
       systematic +1 to +2 LSB into the code error.
     - The pixel-output step is read at the two decision instants, which is
       the step that digital CDS converts.
   * - 11
     - noise bench
     - With the switch open, the operating point put the comparator input at
       18 mV, because gate and junction leakage at the input (about 1e-11 S)
       decides the level of a node that only capacitors hold. The open-loop
       gain read 0.01.
     - A silent 10 Gohm resistor holds the input, and its source is corrected
       in eight operating points until the input sits at its closed-loop
       auto-zero level. Its pole of about 80 Hz lies below the fitted band
       (from 2 kHz).
   * - 12
     - trim search
     - At ss the slope before trim is 51 V/ms, so code 31 did not reach the
       upper measuring level within the search's transient.
     - The search transient is long enough for 70 % of the target slope.
   * - 13
     - timing and capture logic
     - Icarus 13 does not support ``inside``, and a capture bank whose
       asynchronous clear saw no falling rst_n at time 0 read the first
       conversion as a reset overflow.
     - Decodes are written as OR chains, and the testbench drives rst_n from
       unknown to 0 so that the banks see a real reset edge.
   * - 14
     - column array bench
     - An m = 319 copy of a subcircuit multiplied only the kit devices
       that carried an m of their own. A MOSFET or MIM written without m,
       and every device of a kit standard cell, stayed single in the copy,
       so the array drew a few columns' current and loaded the ramp with
       one column's C_R.
     - Every kit device in the cells and bench models carries m (1 where
       single). The comparator's next stage in the array is a bench model
       of two inverters with m on each device, and the control buffers sit
       outside the copy. Each array bench checks that the copy draws 319
       times the column's current.
   * - 15
     - column array bench
     - The column under test had its own buf_2 on each control and the
       array a buf_8, so their az edges differed, the switches injected
       different charge, and the column and the copy left auto-zero in
       different states (2.2 % apart in current).
     - One kit buffer drives each control line of all 320 columns, as the
       timing generator's line driver would.
   * - 16
     - trim search
     - The search timed the ramp from its first rise through 50 mV, which
       at pixel reset was an 80 mV kick of the array through the ramp
       reset switch, so the measured slope read 15 % low.
     - Crossings are taken from the instant the ramp is released.
   * - 17
     - bias
     - The ramp reference sink shared its gate node with the bias lines.
       The comparators' sample switches disturbed that node at every bs
       edge, and the ramp current drifted 15 % over the first 2 us of each
       ramp (12.9 LSB of ramp INL).
     - The bench current and the ramp reference flow in a 1:1 pair of
       identical 1024 um2 stacks that no line touches.
   * - 18
     - ramp_generator
     - With the array in place the array's load was 85 % of the ramp's
       capacitance, and its change at the decisions (2.5 %) and after them
       (0.8 %) gave 1.84 LSB of ramp INL at tt.
     - The integrating capacitor is 81 pF and the output mirror six units
       per trim step (5.7 uA at code 32). INL is 0.33 LSB at tt.
   * - 19
     - ramp_inl bench
     - Trapezoidal integration rang on the ramp node after the array's
       decisions, one count up and the next down, and read as 0.2 LSB of
       INL.
     - The ramp benches integrate with gear.
   * - 20
     - ramp_inl bench
     - With a 10 ns maximum step the INL run at ff_hot left every
       comparator at its trip through the ramp reset (14 uA a column). A 5
       ns step gives 4.3 uA and the same INL run as a 2 ns step.
     - The INL transient uses a 5 ns maximum step.
   * - 21
     - comparator
     - The 1/1 trip device tripped 0.05 V above the auto-zero level,
       inside the upper clamp's soft region. The reset crossing spread by
       4.3 counts sigma, and at ff_hot x rested at the trip after the ramp
       reset, where the restoring inverter drew 20 uA a column.
     - A 2/2 trip device, whose gate level matches the input device's
       within 2 mV at every corner, so the stage trips where the first
       stage has its full gain. A two-unit tail was tried and put the
       reset crossing at count 52 to 68 with 8 counts sigma.
   * - 22
     - timing_generator
     - With the trip at the auto-zero level the reset crossing fell at
       count 48 to 53. A 16-count pre-run moved it to count 33 to 38, but
       at ff_hot two of six mismatch samples then rested at the trip after
       the ramp reset and one decided before the ramp ran.
     - The pre-run stays at 32 counts, for a 5 mV step of the input at the
       ramp reset, and the lead-in is 32 counts, which puts the reset
       crossing at count 33 to 37.
   * - 23
     - comparator
     - In a dark row all 320 first restoring inverters drew their
       crossover current together as y slewed through their threshold. The
       drop across the 1 ohm supply feed reached the ramp through every
       input device's gate and gave 0.72 LSB of ramp INL at ff_hot. An 81
       to 129 pF integrating capacitor and a cascode on the input device
       did not remove it (0.62 and 1.42 LSB).
     - The first restoring inverter is 1 um long. Ramp INL at ff_hot is
       0.43 LSB.
   * - 24
     - noise bench
     - The open input held at its closed-loop level left the first stage
       in its clamp region (open-loop gain 1.5) and gave 1343 uV.
     - A secant search sets the open input so that x sits at the auto-zero
       level, where the output stage trips.
   * - 25
     - noise bench
     - At ss_cold the closed-loop spectrum above 1 GHz, which the stage
       does not shape, pushed the fit error to 0.54.
     - Both spectra are fitted from 2 kHz to 1 GHz, forty times the
       highest cut-off.
   * - 26
     - ramp_slope bench
     - ngspice ignores a temperature set by option and reset in a control
       block, so 0 C and 70 C read the same slope.
     - One ngspice run for each temperature, with the header's temperature
       set.
   * - 27
     - offset, ramp benches
     - In a mismatch sample the column under test and the copy are
       different draws, and their currents differ by a few percent (by
       tens of picoamperes of logic leakage at ff_hot).
     - Mismatch samples check the copy to 10 % and 30 nA, which still
       catches a missing multiplication. Nominal runs keep 1 % and 1 nA.
   * - 28
     - trim search
     - A binary search took eight 16 us transients with the array, too
       long for 30 samples at two corners in CI.
     - The slope is linear in the code, so codes 16 and 48 predict the
       code, and its neighbours are measured until the target lies between
       two of them (four transients). The choice fails if it is not
       bracketed.
   * - 29
     - bias
     - The first matched pair for the ramp reference, 16 units of W/L 1/16
       a side (256 um2) with 1 um2 cascodes, left 0.82 % sigma of slope in
       30 samples at ss_cold and ff_hot.
     - 1024 um2 stacks of 32 units of two 1/16 devices in series, under m
       = 8 cascodes: 0.41 % sigma.
   * - 30
     - ramp_generator
     - The W/L 1/4 mirror units in weak inversion would alone have given
       about 0.9 % sigma once mult was set, and the integrating MIM
       carried mf in place of mult, so its mismatch was sampled as one
       plate.
     - W/L 1/16 units (gm/Id near 17 /V), and mult equal to m on every
       device.
   * - 31
     - bias
     - Plain cascoded diodes took 85 to 146 us to charge 320 hold
       capacitors on the comparator lines at power-up.
     - Each comparator line is an output follower copying a reference
       stack, which supplies or sinks exponentially more current when the
       line is pulled away. The lines settle in 25 to 30 us.
   * - 32
     - bias
     - The vbn_cmp copy sat 3 to 5 mV above its reference with 4/1
       followers, from drain-induced barrier lowering across their 0.6 V
       drain difference, and the 1/4 PMOS feed of the vbc_cmp follower
       dropped into triode at ss_cold.
     - 8/4 low-threshold followers (within 2 mV) and 2/4 PMOS feed units.
   * - 33
     - bias
     - A cascoded feed to the PMOS mirror would have had a state with no
       current, because the cascode gate is itself made from the feed.
     - The feed has no cascode and conducts as soon as the bench current
       arrives.
   * - 34
     - comparator
     - The first output stage had an NMOS pull-down on x, which stayed off
       at ss_cold with x at the upper clamp (0.69 V), so out stayed high
       through the reset window and the code read -160.
     - The pull-down is one cascoded sink unit on the held bias.
   * - 35
     - comparator
     - With the upper clamp's knee about 0.17 V above the auto-zero level,
       x was still in the clamp's logarithmic region at the crossing, and
       the delay was 26.7 to 29 counts.
     - A 4/2 reference diode at an eighth of the input density and a
       full-size clamp copy set the knee about 0.12 V above the auto-zero
       level.
   * - 36
     - conversion and supply benches
     - In one run of the dark flat image at ff_hot, and in the stepped run
       of the supply bench at tt in the sign-off run on commit 9ddf046,
       the logic's first cycle after the operating point gave no valid
       code, although the timing generator's later outputs in the same
       cycle were right and a run identical up to the transfer converted.
       The cause was not found; it followed the analog time steps of the
       run, not the circuit.
     - Each judged run starts with a warm-up cycle from the operating
       point, and the two back-to-back cycles after it are judged; the
       supply bench steps the supply in the cycle after its warm-up. A run
       whose judged cycle gives no valid code still fails.
   * - 37
     - conversion bench
     - The sign-off run in CI on commit 42e42f4 failed on the full-range
       run in a dark row at ff_hot, whose single cycle gave no valid code
       as in note 36. The full-range and above-reset runs had no warm-up
       cycle of their own.
     - Every run starts with a warm-up cycle in the short window. A
       full-range run's warm-up converts a dark row, and the window input
       turns long while the warm-up cycle transfers.
   * - 38
     - bench runner
     - The same CI run read 888 uV of noise at tt against 245 uV in every
       run here. The noise bench starts four ngspice runs in one folder,
       and each start rewrote the folder's .spiceinit in place, so a run
       could read it half written and go on without ngbehavior=hsa. Run
       without it, the decision deck put the auto-zero level at 0.787 V
       instead of 0.701 V and the open-loop gain at 4.5 instead of 68.
     - The .spiceinit is written once per folder and swapped in whole.
       Four runs of the noise bench at tt, with the supply and the
       temperature moved by 10 uV and 0.01 C, then gave 244.65 to
       244.71 uV.
   * - 39
     - noise bench
     - The decision deck opened every auto-zero switch and held only the
       column under test at its decision point, so the other columns'
       inputs floated to a rail. The copy drew 23.1 mA instead of 1.5 mA,
       the column supply sat 21 mV low, and the decision gain read 68
       instead of 118 at tt. With every input held at the auto-zero level,
       the first stage's flicker corner lies near its cut-off, and the
       three-parameter fit of the output spectrum could not tell them
       apart (a floor of 8 nV per root hertz with a 6 MHz corner at tt, a
       log error of 0.75 at ss_cold).
     - Noiseless inductors hold every input at the auto-zero level and
       every held bias at its line at DC, and are open in the band, with
       bs low as in a conversion. The decision spectrum is referred to the
       input by the gain at each frequency, e_n and f_CN are fitted where
       the gain is within ten of its mid-band value, and f_CO is the
       gain's -3 dB point. The fits then read 51 to 58 nV per root hertz
       at every corner, with log errors of 0.08 to 0.13.
   * - 40
     - conversion bench
     - A 64-code column read 0.93 LSB lower in a dark row than in a flat
       one at ss_cold, and 0.49 and 0.45 LSB lower in the same runs at a
       reltol of 1e-4 and 1e-5. The comparator's input and its held bias
       are floating nodes, and the Newton error allowed at the default
       reltol of 1e-3 (0.5 mV at the input) stays behind as charge.
     - Every bench that converts (conversion, supply, power, offset) runs
       at a reltol of 1e-4, which costs about a tenth more time.
   * - 41
     - comparator
     - At a reltol of 1e-4 a 64-code column in a dark row still read 0.49
       LSB low at ss_cold. A one-cycle probe of both images showed the
       column supply 0.14 mV lower once the rest of the row had decided,
       because a decided output stage draws its tail unit through the trip
       device and an undecided one draws nothing; 319 columns make that
       0.16 mA through the 1 ohm feed. A keeper built as a PMOS with its
       gate on y had overshot to +0.63 LSB.
     - An NMOS keeper from vdd to the tail node, gated by the held vbn,
       takes the tail unit whenever the trip device is off, so the stage
       draws one unit in both states. The probe then read 0.31 LSB low,
       and the conversion bench -0.37 to -0.22 LSB at ss_cold and -0.17 to
       +0.17 LSB at ff_hot on the schematic.
   * - 42
     - array fixture
     - On the extracted comparator the array check failed at ss_cold: the
       copy drew 1.3 % less than 319 columns, and its clamp reference sat
       at 0.04 V against the column's 0.31 V. An extracted netlist carries
       no m on its devices. In a small deck an m = 10 copy of a subcircuit
       holding the extracted comparator drew the current of a single one.
     - The benches include the netlist with m=1 added to every instance
       line that has none. The small deck's m = 10 copy then drew ten
       times the current.
   * - 43
     - comparator layout
     - The first drawn comparator coupled its held bias to the output
       stage by 1.9 fF in all, 1.1 fF of it from vbc_h to y_n, whose met1
       tracks ran side by side. Each decision swings y_n across the supply,
       which kicks vbc_h by about 20 mV.
     - The channel puts vss between the output tracks and both held
       tracks, the output risers sit beyond the held tracks' ends, and
       vbc_h crosses the outputs in met3 over a vss plate. The extraction
       then gives 0.17 fF in all, none above 0.09 fF.
   * - 44
     - comparator layout
     - On the extracted comparator in the array, the reset decision came 8
       to 11 counts later than on the schematic and the conversion bench's
       delay read 50 to 65 counts (33 to 37 on the schematic). The wiring
       coupled vin 0.32 fF to az_n, which rises as the auto-zero switch
       opens and kicked vin by about 3 mV, and the held bias 0.84 fF (vbn_h)
       and 0.46 fF (vbc_h) to az and az_n. Leaving C_bw out alone moved the
       delay by 2 to 3 counts.
     - vin and the held nodes are rerouted and shielded with vss (vin 0.09
       fF to az_n, the held nodes 0.13 fF or less to az and az_n). At
       ss_cold the delay then read 24 counts and the reset decision came at
       count 23.
   * - 45
     - timing generator
     - On the extracted comparator at ff_hot, a column that decided early in
       the reset window left its decided state only 29 to 30 counts into
       the 30-count ramp reset before the signal window, so in a 64-code
       row a dark column was still decided as the signal lead-in began and
       the bench stopped.
     - The ramp reset before each window is 40 counts (30 in the plan).
   * - 46
     - comparator, open
     - In the sign-off run of commit 0494bba the ramp INL read 0.59, 0.40
       and 0.83 LSB at tt, ss_cold and ff_hot against 0.33, 0.25 and 0.43
       on the schematic of commit 9ddf046. Its shape at ff_hot: the first
       30 counts of the window sat 0.8 LSB above the fitted line, because
       the ramp fell about an LSB behind as the whole array decided at its
       reset level. As x falls from the trip point to the lower clamp
       (0.9 to 0.44 V), its charge reaches vin through the input device's
       gate-drain capacitance and through 0.46 fF of wiring, and every
       column's C_R passes its share to the shared ramp. Removing the
       wiring between vin and x from the extracted netlist gave 0.64 LSB,
       removing every wiring capacitance on vin 0.44 LSB (INL deck at
       ff_hot on the extracted netlist of commit 0494bba).
     - Three attempts, each run with the INL deck at ff_hot: (1) the riser
       of x from its lower to its middle track had run over an input gate;
       it now rises over the left dummy gate, and vin to x wiring fell
       from 0.46 to 0.32 fF (and vbc_h to x from 0.57 to 0.21 fF, since
       the long vbc_h riser beside it went); (2) the lower clamp is gated
       by clamp_ref instead of vbc_h, so x stops at 0.61 V instead of
       0.44 V at ff_hot: INL 0.54 LSB, and the array shift at ff_hot fell
       from 0.49 to 0.20 LSB; (3) a clamp of twice the width read 0.52
       LSB, one of 0.35 um length 0.54, one finger on each gate 0.36 at
       ss_cold but 0.57 at ff_hot, and a capacitor from y to vin
       (0.3 fF) overcompensated to -0.47 LSB. Kept: (1) and (2). With
       them the bench read 0.536, 0.502 and 0.543 LSB at tt, ss_cold and
       ff_hot. The rest is the input device's own gate-drain charge and a
       bow: once decided, the input devices turn off as the ramp climbs,
       and the decided array's slope rose by 0.12 % from 0.06 to 0.55 V
       while the undecided array's stayed within 0.01 %. Taking the bow
       out of the ff_hot record leaves 0.41 LSB. An lvt cascode on the
       input device's drain, gated by clamp_gate and added to the extracted
       netlist of commit c0e3bb3 only, brought the first counts from 0.54
       to 0.36 LSB at ff_hot, but the array's decision kick, a spike of one
       sample at count 24, then read 0.66 LSB. The row stands in
       signoff/pending. A cascode and an input device in stronger
       inversion change the comparator and wait for review, with the
       decision kick's path to the ramp still to be found.
   * - 47
     - planted fault
     - The array fault was a patch to the comparator's schematic alone,
       which LVS refuses once the comparator is simulated from its layout.
       Rewritten for both (each held bias node wired onto its line), it
       moved the array shift to +6.5 to -13.6 LSB at ss_cold but stopped
       the conversion bench at tt and ff_hot, where a dark column was still
       decided as the signal lead-in began, and signoff counts a stopped
       bench as no catch.
     - The conversion bench reads a column still decided as the signal
       window opens at that window's first count, as the capture logic
       reads it with its early flag, and judges the figure. A column high
       as the reset lead-in starts still stops the bench.
   * - 48
     - benches
     - The sign-off run of commit 0494bba took 73 minutes, where the
       specification aims at 30. A conversion run spent 48 000 time points
       on 15 us, because the clock source's 100 ps edges were analog
       breakpoints, and after each the step starts again from picoseconds.
       The offset run stepped at most 0.5 ns, and the ramp runs 20 ns.
     - The clock is a digital oscillator (d_osc), so its edges are events,
       and the analog step may grow to 3 ns (offset and conversion) or
       50 ns once a ramp runs alone. A dark conversion at tt took 18 000
       points and 66 s against 248 s; its edge moved by 0.003 LSB.
   * - 49
     - conversion bench
     - With 3 ns steps every conversion run printed Icarus's time reversal
       error: d_cosim dated an output that Icarus made inside a step longer
       than its 300 ps delay before that step, and ngspice went back to a
       time that Icarus had passed.
     - The logic's output delay is 3.5 ns, longer than the largest step.
       It is the same for every control and word, so both windows and the
       digital CDS keep their counts.
   * - 50
     - ramp benches
     - At a largest step of 100 ns the array check's average over its
       130 ns idle window found no time point inside it, and the trim
       search failed.
     - The ramp runs step at most 50 ns, so the window holds two points.
   * - 51
     - comparator layout
     - The model bench found the comparator's delay growing with the code,
       from 24.95 counts at the reset decision to 28.24 at 490 codes (tt,
       extracted comparator of commit ba9bb36), a gain error of about
       +0.67 %. The held vbn_h followed the column line through 0.59 fF of
       wiring between the col wire and the long vbn_h riser under the
       dummy column, and fell 0.49 mV for a 143 mV column step. Deleting
       that one capacitor from the netlist gave 24.90 counts and the code
       back from 493 to 490.
     - A vss met2 shield runs between the two wires and is tied to the
       plate in the gaps between MIM rows. The extraction gives 0.04 fF
       from col to vbn_h.
   * - 52
     - benches
     - After note 48 the sign-off run still took 34.5 minutes on 8 cores,
       with other work on the machine. Of its 180 trim searches, the
       offset and ramp_slope benches ran the same 60 mismatch samples at
       ss_cold and ff_hot, and four benches the same nominal search at
       each corner. Every trial ran to a fixed stop time sized for the
       slowest code.
     - A trim search is run once for every deck and netlist (keyed by
       their text without comments) and kept under build/cache/, and the
       other benches wait for it and copy its log. Every ramp run stops
       once the ramp passes the fitted span.
   * - 53
     - behavioural model
     - The model differed from the transistors by 2 codes at 500 codes in
       the long window at tt (490 against 492), because it held the
       follower's small-step gain (0.891) for every amplitude, while the
       follower's gain falls to 0.888 over a 300 mV fall (model bench on
       commit e06e6e5).
     - The model bench fits the follower's fall as g (f - k f^2 / 2) over
       0.35 V, and the model converts with that law: k reads 0.025 to
       0.033 per volt, and the model then differs by -1 to 0 codes at every
       corner.
   * - 54
     - comparator
     - Ramp INL stayed at 0.536, 0.503 and 0.544 LSB at tt, ss_cold and
       ff_hot after note 46. Probing the INL deck at ff_hot on the
       extracted netlist of commit 93a327c gave two causes. The ramp lagged
       0.44 LSB over the 30 counts around the array's decision, as x fell
       from its auto-zero level to the lower clamp and pulled vin through
       the input device's drain strap between its two gates (0.32 fF of
       wiring besides the device's own gate-drain charge); deleting that
       capacitor alone gave 0.33 LSB on the first counts. Then a
       one-sample kick of up to 0.6 LSB at the decision itself: the 320
       output inverters' crowbar pulses as y_n fell (34 uA each at minimum
       length) dipped the column supply by 10 mV through its 1 ohm feed,
       and every input device's gate passed the dip to the ramp. With ideal
       supplies the kick was gone. A neutralising capacitor from y to vin
       (0.05 to 0.1 fF) cancelled the lag but not its timing, since y jumps
       while x falls for 15 counts, and read 0.49 to 0.63 LSB.
     - A low-threshold cascode, gated by clamp_gate, sits on each input
       finger's drain inside the input strip, so x's strap runs between
       quiet gates and the input drains are uncontacted diffusion (vin to
       x wiring 0.32 to 0.20 fF in the extraction). The output inverter is
       0.5 um long and the first inverter's pull-down 0.65 um, which cuts
       the crowbar pulse. The ramp_inl bench on the drawn change read
       0.277, 0.257 and 0.284 LSB at tt, ss_cold and ff_hot, the
       conversion bench at ff_hot an array shift of -0.15 to -0.10 LSB and
       a delay of 26.1 counts, and the noise bench at tt 357.8 uV (341
       before, against 500). At ss_cold xi sits at 0.87 V, x at 0.57 V at
       the decision and clamp_gate at 0.11 V, so both the input device and
       its cascode stay saturated (INL deck probe). In the sign-off run of
       commit 6e1b316 every row was met and the ramp INL row left
       signoff/pending.
   * - 55
     - adc_logic
     - In the flow's first cut each column slice read its capture banks
       one clock after a window closed, through the Gray decode and the
       subtraction, and the read closed at the slow corner by 0.10 ns with
       8 columns; the fan-out of 320 columns on the count and window lines
       would break it. The same cut clocked about 40 registers in every
       slice at each count: 2.72 mW for 8 columns at tt, 1.37 mW of it in
       the clock tree, or about 100 mW for 320 columns. And the early flag
       came from one clk register sampling the asynchronous cmp, with no
       second stage against metastability.
     - The sequencer gives three strobes, the reset window's first count
       and the second count after each window, and the slices' registers
       load only on them, clocked through one clock gate (the kit's
       integrated gate, through the flow's OPENROAD_CLKGATE) for all
       slices. A bank is read two counts after its window closes, the count
       holds its last value until then in place of each slice's copy, and
       it reaches the slices' decoders only outside the windows. The
       constraints give those reads two periods. A bank that caught count
       0 flags its window early, so no clk register samples cmp. In the
       sign-off run of commit 6e1b316 the flow on 8 columns met every row
       (setup slack 0.238 ns at the slow corner), and the logic drew 868
       uW at tt, 521 uW of it in the clock tree, which now serves the
       sequencer and the readout.
   * - 56
     - logic benches
     - Building the logic bench, every word of the first conversion came
       out unknown when rst_n was low from time 0. A capture bank is
       cleared on the falling edge of its clear, rst_n with the other
       window, and an event simulator may pass a net's step from unknown
       to 0 at time 0 before the bank's process waits on it. The reset
       bank's next clear comes only with the first signal window, so its
       first reset capture stayed unknown. In silicon the clear is a level
       and holds the bank from the start.
     - The Icarus benches pull rst_n low 1 ns into the run, and the
       conversion bench's first cycle is a warm-up in the short window.
       The RTL is left as it is, since the race exists only at time 0 of a
       simulation.
   * - 57
     - conversion bench
     - Building the model bench, the transistor codes of large inputs read
       above their expected codes by more than the model's. The
       conversion bench takes each decision's expected code from the
       column's settled level 0.5 count before each lead-in, and by a
       decision at 490 codes the floating diffusion's droop and the
       column's settling had moved the column by about 0.46 mV (1.6 LSB)
       more (model bench runs on commit ea654c1).
     - Kept as the definition: the code error that the bench prints, and
       the full-range error among it, counts the droop and settling over
       the window as the converter's own error, since the pixel's level is
       the one before the conversion. The datasheet says so where it gives
       the full-range error, and the model carries the droop.
   * - 58
     - comparator layout
     - Drawing the input cascode into the input strip, the first cut broke
       the li and mcon spacing rules where the cascode gates' straps came
       down to clamp_gate, one track above vin, beside the auto-zero
       switch's vin strap, and the second input gate's pin sat 0.185 um
       from the dummy's vin contact. LVS then found two pfet and two lvt
       fingers that it could not merge, because each input finger and its
       cascode form a series pair with its own middle node.
     - clamp_ref and clamp_gate swap places in the channel under the input
       strip, so the cascode straps end two tracks above vin, and the strip
       starts 0.05 um further right. The schematic draws the input device
       and its cascode as two fingers each, with the middle nodes xi1 and
       xi2. DRC, LVS and extraction then passed.
   * - 59
     - logic flow
     - With the slices reading two counts after each window, the first
       flow run missed setup at the slow corner by 0.74 ns: the path from
       the count registers through a slice's Gray decode and subtraction
       into its code register was timed in one period, and the clock tree
       had put 1.3 ns of delay buffers on the ungated branch to match the
       gated one. A first constraint for it found no window registers,
       because OpenSTA's fanin of a register's clock pin is the pin itself.
     - The count and window registers into the slices' read registers have
       two periods (the count holds and reaches the slices only outside the
       windows), with the count registers found as those feeding a bank's
       data and the window registers as those clearing a bank. The next
       run closed at 0.218 ns, and the sign-off run of commit 6e1b316 at
       0.238 ns.
   * - 60
     - continuous integration
     - The first .ci/run with the flow, on commit 6e1b316, took 30.3
       minutes, over the 30 minutes aimed at. signoff started the
       logic_flow bench 7.5 minutes into the run, and its 15.5 minutes of
       flow ended the run after every simulation had finished.
     - make check starts the flow in the background before the tests, and
       the bench waits on its lock. The run on commit 6f38a93 took 29.1
       minutes and the one on commit c4b822a 24.7.
   * - 61
     - bias
     - In 32 back-to-back cycles from the operating point, the held
       load-cascode bias vbc_h climbed from 0.872 V to 1.049 V at ff_hot
       (0.91 to 1.07 V at tt), and the dark row's comparator fell back
       from its ramp reset 10.0 counts before the signal lead-in in the
       first cycle and 1.14 counts after its start in the last. Every
       rising bs edge lifts the vbc_cmp line and the 320 holds on it by
       about 60 mV: 2.37 fF a column of the extracted bs rail beside the
       vbc rail gives most of it, since a run with that capacitance removed
       lifted them by 12 mV. The line's follower only sources current, so
       the lift was left to the 0.5 uA output diode, which had not pulled
       the line back when bs fell, and each cycle sampled a higher level.
       The benches started from the operating point and ran three cycles,
       so none saw it (conversion bench runs on commit 8e2e912).
     - Each comparator line's output branch (follower, diode and its
       cascode) is eight copies of its reference branch, so the line draws
       4 uA and is back within a few mV before bs falls. In the sign-off
       run of the change (on the extracted comparator) the held bias reads
       0.872 to 0.868 V over the 32 cycles at ff_hot, 0.911 to 0.907 V at
       tt and 0.945 to 0.929 V at ss_cold, and the return margin 9.86 to
       9.02 counts at ff_hot, 12.25 to 11.72 at tt and 13.27 to 13.22 at
       ss_cold; the last four dark codes read 1, 0 and 1 and the 24-code
       column 25, 25 and 23 at tt, ss_cold and ff_hot. The dark row's 32 cycles were run again on
       the offset bench's first 16 mismatch samples at each corner, each
       with its own trim code and the array copy sharing the sample: the
       last four codes read 0 or 1, no cycle read early, the held bias
       fell by 17 mV or less from first cycle to last, and the least
       return margin was 7.05 counts at tt, 9.49 at ss_cold and 2.73 at
       ff_hot, 6.3 counts under nominal devices, so the project's row
       continuous_return asks for 7 counts on nominal devices. The bias
       block draws 21.1 uW (8.3 before) and settles in 26.1 us at worst
       (33.2 before). At tt the code error reads up to 0.99 LSB (0.32
       before, conversion bench on commit 8e2e912): the expected codes
       moved by under 0.002 LSB, but the reset decision, close to a count
       edge, came a few hundredths of a count earlier (delay 25.14 to
       25.19 counts before, 25.11 to 25.13 now) and its count fell from
       23 to 22, so each code reads one more. The bs rail's
       coupling to vbc stays in the drawn strip; the line now takes up what
       it injects.
   * - 62
     - conversion bench
     - The first cut of the continuous runs saved vbc_h in every deck. The
       planted held-bias fault ties that node onto the line, so under the
       fault every deck stopped on a missing vector. With the stiffer lines
       the faulted column was then still high as a reset lead-in began,
       and the bench stopped on that cycle instead of printing a figure;
       signoff counts a bench that stops as a fault not caught.
     - Only the continuous decks save the held node, and only where the
       comparator holds one. A comparator already high as the reset window
       opens reads count 0 there, as the capture logic reads it with its
       early flag, and prints no delay for that cycle. The array shift row
       catches the fault by its figure again (faults check of the sign-off
       run of the change, 4 of 4 caught).
   * - 63
     - model bench
     - In the same run the model's converter INL at tt read 0.46 LSB
       (0.26 before the change). The ramp profile's one count at the
       array's reset decision reads -0.46 LSB, where it read +0.26 before,
       while no other count moved by more than 0.014 LSB: the decision
       moved by 0.09 counts, and the count samples the array's decision
       kick at another point.
     - None: the goal of 1 LSB holds. The profile samples the kick once a
       count, so that count's value swings with the decision's fraction.
   * - 64
     - timing generator
     - In dark conversions at ff_hot with the column's own noise, the
       comparator's fall back after the ramp reset before the signal
       window moved by 3.4 counts rms, and on the latest of 32 mismatch
       samples it came as late as 6.4 counts into the signal lead-in (2.73
       counts before it without noise, 8.9 counts on average). A comparator
       that has not fallen back about 10 counts into the lead-in does not
       fall back at all and reads count 0 as early. After the ramp reset
       the input sits one pre-run (32 counts, about 5 mV at ff_hot) below
       its trip point, and the band-limited first-stage output then took
       about 25 counts to climb the 0.33 V from the lower clamp to the
       trip, slowly enough for the noise to move it. The earlier benches
       judged the fall back on nominal devices or without noise (noisy dark
       bench at ff_hot on commit 260b9a8, outside signoff on the netlists
       that signoff sim wrote).
     - The ramp pre-run is 48 counts, so the input sits half as far again
       below its trip after each ramp reset. At ff_hot the noise-free fall
       back reads 21.2 counts on average and 19.3 at least over 32
       samples, and under noise 17.1 counts at least and 0.8 counts rms,
       with no conversion early (same bench on commit c1e7c20, and in its
       sign-off run). At tt and ss_cold the same bench alone reads 20.1 and
       20.2 counts at least without noise and 18.6 and 19.1 with it. The
       reset decision lands 16 counts later in its window, so the model
       bench's high input is 72 codes (90 overflowed the 128-count window
       at ss_cold). Three other fixes
       were run on the extracted netlist at ff_hot: the lower clamp's gate
       raised by 0.1 to 0.2 V through an ideal source (15.5 to 22.3
       counts), which no node of the comparator can give, since swapping
       its reference and shift diodes raised the gate by 0.5 V and the
       clamp then held the first stage at 1.19 V; and a 64-count ramp
       reset (33.2 counts), which leaves the slow, noise-prone climb as it
       was.
   * - 65
     - model bench, open
     - With the 48-count pre-run the model's converter INL at ff_hot read
       1.02 LSB against its 1 LSB goal (0.30 before; 0.25 at tt and 0.23 at
       ss_cold). The ramp profile's count 37, where the array decides at its
       reset level, reads -1.03 LSB while every other count stays within
       0.29 LSB: the profile samples the array's decision kick once a count,
       as in note 63, and the decision now falls at another fraction of the
       count (model bench at each corner on commit 8ce7549).
     - None yet. The goal is a stretch row, printed as missed. A profile
       that averages each count over its whole period, as a column's
       crossing sees the ramp, would read the kick without the sampling
       phase.
   * - 66
     - start-up bench
     - The bench took the ramp reference as settled once the current into
       the ramp generator's iref pin was within 1 % of its operating point,
       at the middle trim code. That current is 1.000 uA 20 us after a
       10 us rise, while the gate of the generator's long mirror units,
       dragged up with vdd and pulled back by the 1 uA reference alone,
       still sat 51 mV high at ss_cold 50 us after it, and the second
       conversion's slope read 2.4 % low at tt and 16.8 % low at ss_cold.
     - The bench reads the pin's source-gate voltage at the corner's trim
       code, within the move that 0.1 % more reference current gives. It
       settles in 83.0, 92.5 and 72.9 us at tt, ss_cold and ff_hot (start-up
       bench at each corner on commit 53ea0c8), and the stated wait is
       100 us.
   * - 67
     - benches
     - The trim search of note 52 was kept under build/cache/ and copied
       by the other benches of the same corner or mismatch sample, so
       benches shared a result and one wrote a cache, which section 1 of
       the Tool notes rules out. The noisy dark and start-up benches had
       added two more callers.
     - Every bench runs its own trim search in its own folder, about 14 s
       of one core at tt (a tt sample's search deck from signoff sim
       ramp_slope, rerun alone). .ci/run on a clean clone of commit f3abdb4 took
       40.1 minutes (rows 1633 s, faults 743 s on 8 cores), and each row's
       worst figure read as in the sign-off run of commit c1e7c20 (the
       model rows as in their reruns on commit 8ce7549). The conversion
       bench's 32-cycle runs set the fault stage, as the held-bias fault
       reruns that bench at every corner.
