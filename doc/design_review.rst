Design review
=============

The plan of the LNA (the architecture) went through a design review before
any design work, and a second review of three cases after it was amended.
Each finding has a failing case that was worked through by calculation or simulated,
a severity, the fix now in the plan or the reason there is none, and the test
or run that keeps it. DR-1 to DR-12 come from the design review and R2-1 to
R2-3 from the second review. No limit of the specification was changed.

Severity is high when a binding row of the specification (section
Specification) or a required check would fail, medium when a budget, a check
or a reported figure goes wrong without failing a binding row by itself, and
low when the cost is already paid by another finding's fix. Work items are
numbered as in the architecture, section Order of work. Nothing that keeps a
finding exists yet: item 1 (the central cells) lands first, and keeps none
of them on its own.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR-1
     - A constant-gm reference keeps gm·R but not the current. A stage
       drawing 2.3 mA at tt 27 C draws 3.4-3.7 mA at ff and fs 85 C (x1.5),
       over the 3 mA supply row, and x0.5-0.7 at ss and sf -20 C.
     - high
     - Currents are budgeted at the worst corner (2.8 mA in total). The
       sizing study compares bias laws over all 15 corners and picks one.
     - not built yet: item 2 (sizing study, current and gain at 15 corners),
       and item 6 (idd and idd_mc rows after extraction)
   * - DR-2
     - The stage current was counted twice, 2.5 mA for gain and noise and
       2.15 mA in the budget. At 2.15 mA, gm is 52-56 mS and the matched gain
       14.9-16.0 dB at tt before extraction, 13.4-14.4 dB at ss -20 C, under
       the 15 dB row.
     - high
     - Stage and bias currents are budgeted apart, and the stage must give
       15.5 dB at its worst corner before extraction.
     - not built yet: item 2 (worst-corner gain of the sizing study),
       and item 6 (gain row at every corner)
   * - DR-3
     - A mirror diode whose body is not the stage device's body moves the
       current. Mirror body from vpw to 0 took idd from 2.05 to 3.31 mA, and
       vpw from 0.3 to 0.5 V took it from 2.83 to 3.83 mA.
     - high
     - The mirror diode sits in MP's n-well, and the body-bias generator's
       diode in MN's p-well.
     - not built yet: item 5 (LVS of lna_bias with named bodies), and item 6
       (LVS of lna, idd at every corner)
   * - DR-4
     - With MP diode-connected and MN's gate AC-coupled, out = vdd - Vsg(MP),
       so body bias on MN frees nothing. At ss -20 C out fell to
       0.13-0.25 V (MP 200-800 um at 2.2 mA), and MN's gm·ro halved from 19.5
       to 9.5.
     - high
     - The stage is turned round. MP is the mirror-biased source and MN is
       diode-connected through RF, so out = Vgs(MN) and body bias on MN gives
       MP its headroom (out 0.55-0.64 V at five corners).
     - not built yet: item 2 (sizing study prints out and MP's margin over
       Vdsat at every corner, and a test fails below 0.15 V)
   * - DR-5
     - The sizes file was both committed source and build product. The
       rebuild check compared it with itself, and a planted finger patch on
       it was undone by the sizing run, so the fault could not fire.
     - medium
     - Sizing writes to the build tree. Netlists and layouts read the
       committed copy, and a rebuilt-view entry holds one to the other. The
       finger fault rebuilds netlists and layouts only.
     - not built yet: item 2 (rebuilt check), and item 6 (finger faults)
   * - DR-6
     - The first fast start closed switches across resistors, which move
       little charge, and left the input coupling node alone. With 10 pF on
       the gate node, wake took 780 ns at tt and 1.09 us at ss -20 C with or
       without the switch. With 3 pF it took 264 and 374 ns either way, so
       the precharge fault could never fail for its own reason.
     - high
     - Low-impedance replica sources drive gp, the vbp filter, x and vpw to
       their awake values during a one-shot sized at its shortest corner.
       The wake bench prints those nodes at the one-shot's end. The fault's
       entry is written only after every corner shows wake over 500 ns
       without the switch, and otherwise the miss is listed.
     - not built yet: item 7 (wake and wake_mc rows, precharge fault, run at
       every corner without the switch)
   * - DR-7
     - In ngspice 45 the body of res_xhigh_po has no thermal noise and no
       temperature coefficient. A 73.5 kohm unit gave 1.9 nV/rtHz against
       34.9 expected, and NF read 3.46 dB where plain resistors gave 3.85 dB,
       so the 3.5 dB stretch row read as met.
     - medium
     - The rf bench puts a noise-only element across every res_xhigh_po
       body. The sizing study applies the kit's tc1 and tc2 itself. The
       temperature gap stays a pending row (see R2-3).
     - not built yet: item 6 (test holding one treated resistor to 4kTR
       within 5 %), and the pending row of R2-3
   * - DR-8
     - Wake was timed against an envelope that had not settled. At tt with
       10 pF on the gate node, a 1 us window ended at 17.3 dB and gave
       780 ns, while a 3 us window ended at 17.6 dB and gave 824 ns.
     - medium
     - The wake deck runs an .ac at the tone, awake, in the same run. When
       the final envelope is more than 0.2 dB from it, t_wake is printed as
       the window length, which fails the row.
     - not built yet: item 7 (tests of the wake measure with late settling,
       a final value 0.3 dB off, and a garbled input)
   * - DR-9
     - The spec step was funded for 20 min but needed 35 min (210 runs at up
       to 20 s on 2 cores), which put CI at 69 min against 60.
     - medium
     - Analyses share decks, so the spec step is 120 runs. Each bench's time
       is measured on the first extracted block and set as its time-out. The
       CI budget sums to 49 min with 11 min of margin.
     - not built yet: item 7 (bench times measured), and sign-off times in the
       CI log of a 2-core run (the CI frame exists since item 1)
   * - DR-10
     - Every run loads the kit's models in 3-5 s. 150 small-signal runs spent
       9.5 of their 20 min on loading alone.
     - low
     - One model load per deck for every small-signal analysis, and a
       time-out per bench (as DR-9).
     - as DR-9
   * - DR-11
     - The faults were priced as one-cell rebuilds. Each spec fault in fact
       re-extracts the block and runs its row at 15 corners, and the spacing
       fault touched every layout, so the faults took 12-16 min against 12.
     - medium
     - Every fault is priced in the plan. The spacing fault targets the
       TapRing cell alone, and the ring faults rebuild only the core's
       layout.
     - not built yet: items 4, 6 and 7 (each fault lands with its part),
       and the faults line of the CI timing
   * - DR-12
     - Work items ran to several times three hours, and the core's spec rows
       and finger faults came before the block that those rows judge, so
       that item could not land.
     - medium
     - Nine items of about three hours, ordered so that each fault lands
       with an item that passes.
     - each item landing with CI passing (item 1 landed so)
   * - R2-1
     - One-shot re-arm after a short sleep. After a settled wake, pd rises
       for a short sleep and falls again before the one-shot's timing node
       has reset. The pd pulls have already taken gp and vbp to vdd and vpw
       to vss, but the one-shot fires short or not at all, and the bias
       nodes recover through their own RC. With no working precharge, the
       design review's runs woke in 0.78-1.09 us (10 pF on the gate node)
       against the 500 ns row. Not simulated, because the one-shot is not
       built.
     - high
     - Rule: pd high resets the one-shot's timing node through a switch,
       faster than any pd pull moves a bias node, so every fall of pd gives
       a full-length pulse. The switch carries no DC, so the power-down
       current is unchanged.
     - not built yet: item 7 (wake bench case with pd high for short times
       down to the reset time, then low, at both ends of the one-shot's RC)
   * - R2-2
     - PMOS mirror headroom with a real reference. The 1:40 mirror diode
       (17.5 um, L 0.25 um, 70 uA) needs Vsg up to 1.18 V, so gp sits at
       0.16 V at tt 27 C, 0.05 V at ss -20 C and 0.02 V at sf -20 C. No real
       NMOS sink fits under that. MP shares the gate voltage and the current
       density, so the stage runs at the same Vsg. Figures below.
     - high
     - Open. The sizing study must hold gp above a real sink's saturation
       voltage with margin (about 0.25 V) at every corner. Candidates are a
       shorter L (gp at least 0.22 V at L 0.15 um in the runs, but a wider
       mirror spread), a lower current density in MP (more input
       capacitance through CCP), or forward body bias on MP's n-well. A
       low-threshold PMOS is ruled out because the specification names
       pfet_01v8.
     - The run below (scratch deck) shows the case. Kept by: not built yet,
       item 2 (sizing study prints gp and the sink's margin at every corner,
       and a test fails under the bound) and item 5 (bias cell operating
       point at 15 corners)
   * - R2-3
     - Resistor temperature coefficient missing in simulation. A
       res_xhigh_po_0p69 of L 20 um reads 63.09 kohm at -20, 27 and 85 C in
       ngspice, while the kit's tc1 and tc2 give 70.42 and 54.36 kohm. Every
       bench figure at -20 and 85 C therefore carries every res_xhigh_po (RF
       and the one-shot's resistor among them) 10 % low cold and 16 % high
       hot. At 85 C the bench makes the one-shot's pulse about 16 % longer
       than the silicon's. Figures below.
     - medium
     - The sizing study applies the tc itself (item 2). The benches get a
       temperature-dependent correcting element across each body, negative
       where the true resistance is higher, built with the rf bench (item 6)
       and held to the hand values at -20 and 85 C. Until then the gap stays
       a pending row, and the datasheet says so.
     - The run below (scratch deck) shows the case. Kept by: not built yet,
       item 2 (the sizing study's corrected resistance held to the hand
       values at -20 and 85 C) and the pending row

Runs of the second review
-------------------------

Both runs used ngspice 45 with one thread and the kit's combined sky130A model
library, and were run outside the repository in a scratch folder. The scratch
folder's ngspice start-up settings were these:

.. code-block:: text

   * sky130 ngspice settings, one thread per run
   set ngbehavior=hsa
   set ng_nomodcheck
   set num_threads=1
   set rndseed=1

Corner names are the kit's section names. The section named sf slows
pfet_01v8 (vth0 shifted by -37 mV, mobility x0.9) and speeds nfet_01v8_lvt,
although the kit's model library describes sf as slow N, fast P in its
header. For a PMOS
figure, sf is the slow corner and fs the fast one.

R2-2: mirror diode at the five extreme corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The diode is 1/40 of MP (140 fingers of 5 um), so 17.5 um (three 5 um fingers
and one 2.5 um finger), with its source and n-well at 1.2 V and 70 uA (2.8 mA
/ 40) drawn from gate and drain by an ideal source. gp = 1.2 V - Vsg.

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - Vsg, L 0.25 um (V)
     - gp, L 0.25 um (V)
     - abs(Vth), L 0.25 um (V)
     - Vsg, L 0.15 um (V)
     - gp, L 0.15 um (V)
   * - tt
     - 27
     - 1.040
     - 0.160
     - 0.905
     - 0.822
     - 0.378
   * - ss
     - -20
     - 1.147
     - 0.053
     - 1.016
     - 0.976
     - 0.224
   * - fs
     - -20
     - 1.059
     - 0.141
     - 0.929
     - 0.843
     - 0.357
   * - sf
     - -20
     - 1.180
     - 0.020
     - 1.054
     - 0.979
     - 0.221
   * - ff
     - 85
     - 0.912
     - 0.288
     - 0.772
     - 0.631
     - 0.569

A second diode in the same deck, four whole 5 um fingers at 80 uA (the same
4 uA/um), gave Vsg within 4.4 mV of the split diode at every point, so the
half finger does not skew the figures. The case as stated (gp at 0.1-0.2 V at
ss and fs -20 C) holds and is worse at ss (0.05 V) and at the kit's slow-PMOS
corner sf (0.02 V). The feasibility runs of the architecture did not show it,
because their ideal reference works at any voltage.

Deck (CORNER, TEMP, LMIR and PDK_ROOT are replaced by each run's values, with
L 0.25 and 0.15 um at tt 27, ss -20, fs -20, sf -20 and ff 85 C):

.. code-block:: text

   * Case B: PMOS mirror diode, 1/40 of MP (140 x 5 um), 70 uA reference
   * CORNER, TEMP, LMIR and PDK_ROOT are replaced before each run
   .lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
   .temp TEMP
   .param lmir=LMIR
   vdd vdd 0 1.2

   * diode of 17.5 um: three 5 um fingers and one 2.5 um finger, n-well at vdd
   xd3 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l={lmir} nf=3
   xd1 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l={lmir} nf=1
   iref gp 0 70u

   * same current density on whole fingers: 4 x 5 um at 80 uA
   xe4 gw gw vdd vdd sky130_fd_pr__pfet_01v8 w=20 l={lmir} nf=4
   ieq gw 0 80u

   .control
   op
   let vsg = 1.2 - v(gp)
   let vsgw = 1.2 - v(gw)
   let vth = abs(@m.xd3.msky130_fd_pr__pfet_01v8[vth])
   let vdsat = abs(@m.xd3.msky130_fd_pr__pfet_01v8[vdsat])
   echo "result corner=CORNER temp=TEMP l=LMIR vsg=$&vsg gp=$&v(gp) vth=$&vth vdsat=$&vdsat vsg_4x5um_80uA=$&vsgw"
   .endc
   .end

R2-3: res_xhigh_po resistance against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One sky130_fd_pr__res_xhigh_po_0p69 of L 20 um at tt, 0.1 V across, substrate
terminal at 0 V, resistance from .op. The kit's continuous resistor models
give the body tc1 = -1.47e-3 - 5e-7·Rs = -2.47e-3 /K at Rs = 2000 ohm/sq,
tc2 = 2.7e-6 /K², and each head tc1 = -4.3e-4 /K, tc2 = -1.3e-5 /K², all at
tnom 25 C. The hand calculation is::

   R(T) = Rbody (1 + tc1 dT + tc2 dT²) + 2 Rhead (1 + tc1h dT + tc2h dT²),
   dT = T - 25 C,

with Rbody = 2000 (20 - 0.0592) / (0.69 - 0.056) = 62.90 kohm and Rhead =
188.2 / (0.634 + 1.41) = 92.1 ohm at 25 C. The same deck also runs a plain
resistor of the body's value with the body's tc1 and tc2, as a check that
ngspice applies a model tc where the element allows it.

.. list-table::
   :header-rows: 1

   * - temp (C)
     - kit device, ngspice (kohm)
     - plain resistor, body only, ngspice (kohm)
     - hand calculation, body and heads (kohm)
     - kit device against hand calculation
   * - -20
     - 63.088
     - 70.240
     - 70.423
     - -10.4 %
   * - 27
     - 63.089
     - 62.595
     - 62.779
     - +0.5 %
   * - 85
     - 63.075
     - 54.194
     - 54.365
     - +16.0 %

The kit writes the body's resistance as an expression of its terminal
voltages (its voltage coefficient), so ngspice builds the body as a B source,
which carries neither the model's tc1 and tc2 nor thermal noise (DR-7). The two
heads stay plain resistors and keep their tc, which accounts for the 13 ohm
fall from 27 to 85 C.

Deck (PDK_ROOT is replaced by the kit's root):

.. code-block:: text

   * Case A: res_xhigh_po_0p69, L = 20 um, resistance from .op at -20, 27 and 85 C, tt
   * PDK_ROOT is replaced by the kit's root before the run
   .lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

   * kit device, 0.1 V across, substrate terminal at 0
   vtest r0 0 0.1
   xr r0 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20

   * plain resistor with the body's nominal value and the kit's body tc1 and tc2
   vplain p0 0 0.1
   rplain p0 0 resbody_plain r=62904.6
   .model resbody_plain r tc1=-2.47e-3 tc2=2.7e-6 tnom=25

   .control
   foreach t -20 27 85
     option temp=$t
     op
     let r_kit = 0.1 / (-i(vtest))
     let r_plain = 0.1 / (-i(vplain))
     echo "result temp=$t r_kit_device=$&r_kit r_plain_body_with_tc=$&r_plain"
   end
   .endc
   .end

R2-1: one-shot re-arm rule
~~~~~~~~~~~~~~~~~~~~~~~~~~

Not simulated, because the one-shot is not built. Every fall of pd must give
the full precharge pulse, however short the sleep before it was. pd high
therefore resets the one-shot's timing node through a switch, and that reset
must finish before the fastest pd pull (gp and vbp to vdd, vpw to vss) has
moved a bias node far enough to cost 1 dB of gain. When pd stays high for
less time than that, no precharge is needed and a shortened pulse does no
harm. The wake bench gets a short-sleep case: settled awake, pd high for a
few lengths down to the reset time, then low. t_wake must stay within 500 ns
at both ends of the one-shot's RC (slow reset at high passives and cold, short
pulse at low passives and hot).
