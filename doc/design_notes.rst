Design notes
============

Each failure met while designing is kept here with its cause and its fix. Figures name the
bench and corner that made them; every one comes from the schematic (xschem leaf cells with
the hand-written SPICE above them), simulated through ``signoff sim``, except in section Layout
of the E1 slice, whose figures come from the extracted layout. Nothing here comes from the
real-number model, which does not exist yet.

OTA gain needed a cascoded input pair
-------------------------------------

A plain two-stage E1 reached only 56 dB of DC gain (``ota_open``, tt) against the 66 dB that
keeps coefficient errors below 0.2%. The sg13_lv NMOS has an Early voltage of only 2 V to 3 V
at any channel length here. The input pairs of E1 to E4 are therefore cascoded, with the
cascode gates on the load mirror's diode node, so that no bias branch is added. E1 then reaches
74.7 dB at tt over an output of vcm +-0.3 V. E5, whose input moves with the signal, keeps a
plain pair with long devices and reaches 68.3 dB as a follower at ss_cold.

Loop bench railed for want of a dc path
---------------------------------------

The first ``e1_loop`` gave 21 deg in T1 at tt. In its operating point E1's output sat at
1.18 V, because every summing node holds only capacitors and the off switches' leakage set its
dc level. The summing nodes and the inner outputs of E2, E3 and E4 are now brought out of the
biquad as probe ports, left open in the top level, and the loop bench ties each output to its
summing node through 10 MOhm. A first try with 100 GOhm still railed the outputs, because the
wide summing-node switches leak up to about 1 nA. With 10 MOhm the poles of these paths sit
near 20 kHz, two decades below the lowest crossover, and the bench sweeps from 1 kHz. The
least margin at tt is now 60.9 deg in T1 with one crossing in every configuration.

Operating point failed at ss_cold
---------------------------------

The whole-circuit transient stopped at ss_cold with "Transient op failed, timestep too small".
The step bench no longer asks for an operating point. It ramps the supply, vcm and the input
from 0 V over the first 5 us with ``uic``, inside the first of the two reset frames, so the
bias starts as it would at power-up (``startup``: 1.7 us at every corner) and the reset clears
every capacitor before the first frame is read.

Loop bench operating point at ss_cold
-------------------------------------

With the narrow switches, ``e1_loop`` stopped at ss_cold: its operating point failed with
"timestep too small". Memory plates behind open switches have no dc path at all. The deck sets
``rshunt=1e12``, which gives every node 1 TOhm to ground. At 1 kHz that is far above the
impedance of any capacitor in the loop, and the bench then reads 75.2 deg at ss_cold.

Dummies on vcm
--------------

The first dummy-compensated run of the whole filter stopped 1.2 us into the power-up ramp, with
"timestep too small" at node vcm. CI4's reset switch had its dummies on the vcm side. The switch
is now turned round, so that the dummies sit on CI4's summing plate, the node whose charge
matters.

Smooth clock sources broke the co-simulation
--------------------------------------------

To save time points, the bench clock was tried as a sine and as a tanh-shaped B source with
9 ns edges. Both failed: the sine sat on the bridge threshold and the B source let ngspice
step back after Icarus had accepted an event ("time reversal in Icarus Shim VPI"). The bench
keeps a pulse source with 2 ns edges through 100 Ohm, whose corners are breakpoints.

Step bench CPU time
-------------------

With a 50 ns largest step and reltol 1e-4, a short run of ``step`` (six frames: two of reset,
two before the step, two after) took 49 s a frame at tt with a scratch OTA. Each pulse corner
of the clock costs about twelve time points. The bench now lets ngspice take steps of up to
0.2 us between edges, and the configuration sets reltol to 1e-3. With the final cells the same
six-frame run took 139 s at ss_cold (23 s a frame), so the 52-frame run needs about 20 minutes
there, over the budget of 15 minutes a corner. Whole runs took 24 minutes at tt alone and 28 to
29 minutes a corner with the three corners at once. The bench's limit is set to 120 minutes, and
the budget stays an open item.

Summing-node switches: injected charge and gate leakage
-------------------------------------------------------

The first whole-filter run (``step`` at tt) missed by 44% of the step. The output followed the
right shape but rose to about 1.4 times the ideal response. The cause was a large constant error
in every phase, which after reset builds up with the filter's own step response. The charge
equations of each amplifier were checked against E1's, E2's and E4's outputs at the end of each
phase (a short run of the whole filter, read by a scratch script): E4's equation held, E2's held
with a constant 1.2 mV, and E1's carried a constant residual, which grew to several millivolts
a section with the first switch sizes.

Two effects of the wide summing-node switches (104 um NMOS and PMOS, with a 240 um held-off NMOS
to cancel memory leakage at ff_hot) made the error:

* The charge that a switch leaves on a virtual ground when it opens. It lands on C1 (0.75 pF)
  and is passed to the next section, and on E4's summing node it reaches E1 through CI4 in every
  phase. An error at E2's summing node is the same in every frame and cancels in E4's difference.
* Gate tunnelling of these thin-oxide devices, of the order of 1 pA per um of width. About
  0.45 nA reached E1's summing node in T, where it moved the sampled input by 3.6 mV over the
  four ticks of integration.

The first fix keeps the wide bus-side switches, whose charge lands on driven outputs or on the floating
bottom plate of a memory, and narrows every switch with a terminal on a summing node:

* tgate_sum (CD1, CD2): 16 um, with half-width dummies on the summing side driven in antiphase.
  The held-off NMOS is removed.
* tgate_reset (C1, C2, C3b): 12 um, with dummies.
* tgate_small (CIN's and CI4's summing plates, CI4's reset to vcm, E4's array and reset, and
  C3a's E3 side): 4 um, with dummies on the summing side. E4's loop crosses over below 0.3 MHz,
  so 12 kOhm at ss_cold with CD4_1 = 16.7 pF still leaves its pole near 0.8 MHz.

With these sizes the ``sections`` bench at tt reads -0.68 mV for the input sample P0 and
+1.2, +0.66, +0.41 and +0.33 mV for P1 to P4 in the first frame after reset (from -3.6, +0.5,
+2.5, +1.8 and +1.5 mV before). ``e1_loop`` at tt rose from 60.9 deg to 65.2 deg in T1, and
``e1_settle`` at tt fell from 5.9 us to 3.2 us, with every 300 mV step within 1% of its size.
The 0.1 mV equivalent of the offset budget is still not met at the summing nodes; what it costs
the step rows is read from ``step`` and ``step_drift``.

Offset that builds up after reset
---------------------------------

With the narrow switches the step rows came to 2.63% at tt, 0.52% at ss_cold and 1.46% at
ff_hot (``step``, one run each). At tt the error grew with the shape of the filter's own step
response and settled near -2.1%. It is the constant error of each phase, which reset clears
to zero and which then builds up in the output over about 30 frames, as the offset analysis of
the offset budget of the architecture (section Offset) predicts. The ``sections`` bench prints, for the frames after reset, the residual of
E1's charge equation in every section and the step that E1's output takes between phases (the
charge left on C1 when the summing-node plates open, and the leakage while E1 holds). From them
it estimates the dc offset at the output (P0 less the sum of the residuals and steps):
-3.2 mV at tt, +1.5 mV at ss_cold and +2.7 mV at ff_hot.

The summing-node switch of CD1_i is now sized for each section, so that R_on CD1_i is about
that of section 4 (3, 9, 13 and 16 um). The dummies of these CD1 and CD2 switches are 0.44 of the
switch, while tgate_reset and tgate_small keep half-width dummies. 0.44 is the ratio that nulls
the opening charge of tgate_sum at tt in the ``switches`` bench (1.24 fC with half-width
dummies, -1.24 fC with 6 um). The estimate then reads -2.4 mV at tt, +2.0 mV at ss_cold and
-1.3 mV at ff_hot. The rest is the corner-dependent balance of channel and overlap charge, and
the gate leakage of E1's summing node (about 27 pA at tt from the rate at which E1's output
drifts while it holds).

The step runs of this set read 2.00% at tt, 0.74% at ss_cold and 3.46% at ff_hot (``step``), and
the downward step 1.14% at ss_cold (``step_negative``). Half-width dummies with the same
per-section sizes read 2.27% at tt. The zero-step run (``step_drift``, make target
``step-drift``, tt) drifts by 4.1 mV over the 48 samples, against the 1 mV that the offset budget
asks for, so the drift is nearly all of the error at tt. It stays open.

E3's load on E1 in T4
---------------------

``e1_settle`` at tt takes 3.19 us in T4 with C3a, E3, the hold capacitor and E5 connected, and
2.29 us with C3a and the hold left open (``e1_settle_without_e3``, tt). The branch into E3
adds 0.9 us, about 40%, more than the 5% that was estimated, so every settling run keeps it.

Currents against the budget
---------------------------

Each OTA takes 1 uA from the bias into its own diode and mirrors it. At tt the ``amps`` and
``ota_open`` benches read E1 30.0 uA, E2 21.7 uA, E3 4.5 uA, E4 5.7 uA and E5 2.7 uA against
budgets of 30, 22, 5, 6 and 3 uA, and ``startup`` reads 5.6 uA for the bias cell against 8 uA.
The whole filter draws 63.9 uA at tt, averaged over 48 frames of ``step`` without the sequencer
logic, against the 76 uA budget and the 125 uA limit. The constant-gm bias follows 1/R and
temperature, so its outputs run from 0.78 uA (ss_cold) to 1.34 uA (ff_hot). E1 then draws
41 uA at ff_hot, and its GBW falls to 4.1 MHz at ss_cold, 32% under 6 MHz, which is more than the
25% that the settling budget allowed. ``e1_settle`` still reads 3.45 us at ss_cold.

Bias start-up keeps a small current
-----------------------------------

A start-up that draws nothing once the reference runs needs a latch, and the latch version
powered up wrongly at tt and could be forced into a state where the core stayed at 26 nA for
200 us at ss_cold. The start-up is two weak PMOS in series that pull a control node high until
the core runs. It keeps drawing 24 nA at tt (10 nA ss_cold, 40 nA ff_hot), about 0.5% of the
cell, and starts in 1.5 us to 1.7 us after the supply reaches 90% (``startup``, all corners).

Memory leakage
--------------

Off-state leakage in this kit is dominated by gate tunnelling at the gate-to-drain edge and by
the PMOS junction, not by the channel, so a Vgs near -0.5 V does not make it negligible. The
``leakage`` bench (each floating plate held at its start-of-frame level, current into the
summing-side plate over 62.5 us, with the section-4 switch of 16 um on every memory) reads at
ff_hot 1.75 fC for CD1 and CD2, 0.43 fC for CD4 and 0.16 fC for the hold node, against the
0.25 fC budget; at tt 0.16 fC, 0.04 fC and 0.01 fC. CD1 and CD2 miss the budget at ff_hot. An
earlier held-off NMOS that cancelled this leakage at ff_hot was removed with the wide switches,
because its own gate current reached the summing nodes at tt. The ``switches`` and ``leakage``
benches first had the summing-node switch turned round, with the summing side on the plate;
they now connect it as the circuit does.

Noise estimate
--------------

The ``noise`` bench reads 464 uV rms at tt, 425 uV at ss_cold and 543 uV at ff_hot, against
200 uV. At tt the shares of the noise power are: E1 64% (372 uV, of which 152 uV is its in-band
1/f noise reaching the output with the offset gain of 9.6, and the rest its wideband noise
sampled at the end of each phase), E4 24% (227 uV), the memories' kT/C 5% (CD1 68 uV, CD4
71 uV, CD2 38 uV), CI4 and the resets 2%, and the output stage and input branch under 1%. The
kT/C terms together come to about 130 uV at tt and 150 uV at ff_hot, as budgeted; the OTAs are
far over their 110 uV. E1's white input density is 35 nV/rtHz and E4's 121 nV/rtHz
(``noise``, followers with the real bias).

Layout of the E1 slice
----------------------

The E1 slice (E1 with C1, CIN, CI4_1 to CI4_4, the local array CD1 and their switches) is drawn
by one Magic script, which ``make layout`` runs in batch. The script reads every device and
its size from the xschem netlists and the slice's SPICE at run time and places the kit's
generated devices with spacing taken from their drawn bounding boxes, so a resized device or a
dummy added to a leaf cell needs no edit of the script.

Floorplan. Every transistor and the compensation resistor stand in one row along the bottom,
in the order of the netlist, each with the generator's guard ring (a substrate tie for NMOS, an
n-well tie for PMOS). Above the row lies a routing channel with one Metal3 track for each net of
the slice. Each terminal rises to the channel on Metal2, and a net with several contacts on one
device is first joined by a Metal3 strap above that device. Above the channel is the capacitor
array, with E1's compensation capacitor at its right. Each capacitor plate reaches the channel
on its own Metal4 wire. Every port is labelled on its track at the track's west end.

.. image:: e1_slice_layout.png

Input pair. XM1 and XM2 (each 20 um / 2 um in the schematic) are split into four fingers of
5 um each and drawn on one diffusion as AABBBBAA, with the tail on both outer contacts, so both
devices share one centroid. A dummy finger at each end has its gate, drain and source on the
tail, which LVS drops as shorted. The pattern needs a multiple of four fingers a device, so the
script rounds the schematic's finger count up to the next multiple of four.

Capacitor array. The 37 capacitors of C1, CIN, CI4_1 to CI4_4 and CD1 fill an inner array of
3 rows by 13 columns, whose two spare places hold dummies, inside a ring of dummy units: 75
places of the 22.305 um unit in all, 38 of them dummies. Each fractional capacitor is drawn at
its own w and l, centred in a unit place. The generator draws on a 0.01 um grid, so the unit
comes out at 22.31 um, 0.05% over the schematic in area. The summing-side terminal of every
capacitor is its top plate (TopMetal1, through TopVia1 beside the plate), and the bus side its
bottom plate (Metal5). Both plates of each dummy are tied to vss. The array is made as wide as
it can be within 0.8 of the device row, which keeps the channel short.

Area. The bounding box is 692.04 um by 181.75 um, 125,733 um2 (``e1_slice.area_um2``,
``signoff run`` of the E1 slice configuration, from the extracted layout). The device row takes
the width, and of its 690 um the four bus switches take about 280 um.

Wiring capacitance. The extracted slice carries 6.3 pF of wiring capacitance in all
(``e1_slice.wiring_fF``, same run). Every net is far over the estimated wire load that stood in
the schematic before the slice was drawn, as the table shows (``signoff extract`` of the E1
slice configuration, from the extracted layout, summed over every capacitor that touches the
net).

=================  ============  =============================================================
net                estimate      extracted
=================  ============  =============================================================
summing            25 fF         540 fF (154 fF to vss, 105 fF to out)
out                40 fF         2644 fF, of which 582 fF to each of bottom1 to bottom4
cin_top            5 fF          136 fF
ci4_top1 to 4      5 fF each     187 fF to 200 fF, about 90 fF of each to e4_out
top1 to top4       5 fF each     152, 260, 294 and 373 fF (top4: 220 fF to bottom4)
=================  ============  =============================================================

Most of the capacitance of out is the coupling between the interleaved drain and source
strips of the four bus switches (240 um and 360 um wide, 120 fingers each), which lies across
the open switch between out and the bottom plate of each CD1 memory. The rest comes from
tracks of up to 690 um in the channel. With the extraction, ``e1_loop`` reads its least phase
margin in T1 at tt and ff_hot and in T with the reset closed at ss_cold (``signoff run`` of the
E1 slice configuration, from the extracted layout, with the stages around E1 from their
schematics):

=========  ===========  ==============  ============================================
corner     schematic    extracted       least configuration (extracted)
=========  ===========  ==============  ============================================
tt         66.0 deg     61.59 deg       T1
ss_cold    75.2 deg     73.51 deg       T, reset closed
ff_hot     65.8 deg     60.49 deg       T1
=========  ===========  ==============  ============================================

The models configuration takes the same extraction (``signoff sim`` of ``e1_loop`` at tt, whose
netlist is headed "e1_slice, extracted by Magic") and reads 61.59 deg in T1. The step, sections
and settling benches have not been run on the extraction. Three parasitics are large enough to
move the step error and the offset, and stand in the open items: the coupling across the bus
switches, the capacitance of the floating memory plates to vss, and the coupling between the
two wires of each capacitor, which run side by side down the gap and add to the capacitor
itself (220 fF beside the 6.1 pF of CD1_4, 3.6%).

Failures met while drawing it, each with its cause and fix:

- DRC pSD.i and pSD.j (pSD enclosure of a PFET gate, pSD space to an NFET gate, 0.30 um) at
  every device. With a gate contact at the top only, the generator draws the guard ring close
  to the free end of each gate. Every device now has gate contacts at both ends.
- DRC LU.d and LU.d1 (a well or substrate tie more than 6 um from its contact). The ring had
  contacts only on its lower side. It now has contacts on three sides and none on the top, and
  the gate connection leaves over the top between the ring's sides, which are set 1.1 um out.
- DRC M1.d (Metal1 area) at the lone lower gate contact of single-finger switches. A Metal1
  strip now runs along the lower gate row.
- DRC CntB.h1 (Metal1 enclosure of a contact bar) at the poly resistor's ends. The resistor is
  drawn without bar contacts.
- LVS found no rppd. Magic writes no EXTBlock (111/0) over a poly resistor, so the resistor
  was no device. ``make layout`` adds EXTBlock over the resistor's poly with 0.18 um of margin.
- LVS counted 30 NMOS in the layout against 29. The pair's dummies first had their gates on
  vss, and signoff drops only a device whose gate, drain and source share one net. The dummies
  now sit on the tail, which made the AABBBBAA pattern necessary.
- The generator labels a contact shared by two fingers only once, and leaves the last drain of
  an even finger count unlabelled. The script finds the contacts by their pitch instead.
- Each generator call makes its cell the edit cell, and the first layout painted the array's
  wiring into a capacitor cell. Every device cell is now made before the slice is loaded.
- A configuration of kind analog refuses a bench that holds a cell without layout ("has no
  layout yet"), and the stages around E1 are not drawn. ``e1_loop`` there takes them from their
  xschem netlists (option ``--schematic``) and holds only the extracted slice.
