.. ============================================================================
.. design_notes.rst
.. Design failures met, with cause and fix
.. ============================================================================

====================================
Design notes of the ADC column
====================================

1. Failures and fixes
=====================

Each failure below was met in simulation of the schematic while the first
whole column was built. The runs were single benches at single corners
(``signoff sim``) unless the note says otherwise.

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
