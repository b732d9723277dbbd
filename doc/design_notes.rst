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
keeps a pulse source through 100 Ohm, whose corners are breakpoints (its edges are given in
'Time points of the step bench').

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

At reltol 1e-4, with the redesigned OTAs and the extracted E1 slice, four step runs at once
(tt, ss_cold and ff_hot, and the downward step at ss_cold) did not finish within 120 minutes
in a full ``signoff run``. Two causes were found on a three-sample run of ``step`` (about seven
frames from the start, tt, schematic unless stated, four runs at once):

==================================================  ============  ===========  ==========
run                                                 wall time     time points  s a frame
==================================================  ============  ===========  ==========
schematic, sparse solver                            384 s         40,425       54
schematic, KLU                                      385 s         40,443       54
schematic, ``xtrtol`` 7                             267 s         25,874       38
extracted slice, 5 um bus-switch fingers            913 s         40,156       128
extracted slice, 20 um fingers, ``xtrtol`` 7        368 s         25,729       52
==================================================  ============  ===========  ==========

The sequencer's XSPICE devices make ngspice lower trtol from 7 to 1 for the whole circuit, which
the control variable ``xtrtol`` undoes. With trtol 7 the held output moved by 0.028 mV against
trtol 1 (0.599338 V against 0.599366 V in the frame before the step), under the 0.05 mV within
which reltol 1e-4 and 1e-5 agree, and the frame-to-frame differences agreed within 1 uV. Most
time points sit in the 2 ns after a clock edge: a tick without a control change takes 48 points,
and one with a change about 200, most of them steps near 7 ps through the driver edges. The
extracted netlist has one device for every drawn finger, and the four bus switches of the slice
were drawn in 5 um fingers (480 of its 601 MOS devices). They are now drawn in 20 um fingers
(241 devices, area 103,180 um2). KLU gave nothing at this size. ss_cold ran at 49 s a frame, so
a 52-frame run takes about 45 minutes, three times the budget of 15 minutes a corner. The bench
is stopped at 100 minutes, and ``step_cpu_time`` stays open.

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

Accuracy of the charge figures
------------------------------

Every figure that rests on charge is now run at reltol 1e-4, which the models configuration sets
for every bench. The ``sections`` bench on the first design (CI4 reset to vcm, schematic, tt) reads
a dc offset estimate of -3.156 mV at 1e-4 and -3.133 mV at 1e-5, 0.023 mV apart, against -2.16 mV
at 1e-3. The run took 4.6 minutes at 1e-4 and 7.5 minutes at 1e-5.

E1's offset auto-zeroed through CI4
-----------------------------------

CI4 was reset to vcm in every phase, so E1's offset reached the output 9.6 times over. CI4 is now
four capacitors, CI4_1 to CI4_4 of 2.3956 units each, with one switch each (``tgate_ci4``) between
its summing plate and E1's summing node and its other plate on E4's output. All four close in
ticks 1 to 3 of T, while E1 is in unity gain and E4 sits at its reset level, and CI4_i closes again
from tick 3 of its own phase Ti. The charge it then gives is CI4 times E4's change from the
auto-zero level, and E1's offset and E4's reset kick cancel in it. There is no reset to vcm.

The auto-zeroed plates must open while E1 is still in unity gain, and the reset drivers open C1's
short faster than a plate driver opens a summing plate. C1's short and CIN's vcm plate are
therefore held through tick 4, a tick after the auto-zero ends. CIN's vin plate then closes at
tick 6, not 5, to keep a whole tick between CIN's vcm and vin switches, because both are driven
from the late outputs of plate drivers. E1 still has two ticks to integrate the input
(``e1_settle`` reads the T step from tick 6).

The first run of the scheme (``sections``, first-cut OTAs and the dummy-compensated switches,
schematic) read dc offset estimates of -0.22 mV at tt, +0.26 mV at ss_cold and +9.8 mV at ff_hot,
against -3.16 mV at tt before. At ff_hot the residuals of E1's charge equation grew from -1.3 mV in
section 1 to -5.4 mV in section 3, roughly with the time that CI4_i floats, which points to leakage
of the floating plates (review V3). The leakage bench does not hold these plates yet.

Summing-node switches without dummies
-------------------------------------

The antiphase dummies were on for most of the frame and leaked into the summing nodes, and their
width nulled the opening charge at tt only. A transmission gate at mid-rail can null its own
opening charge when the PMOS channel and overlap charge equal the NMOS's. A sweep of the PMOS width
against an 8 um NMOS, both single-finger, each gate opened by a plate driver between two ideal
sources at vcm, gave the total charge into either side (scratch deck, the deck of the
``injection`` bench with the ratio swept):

=========  ==========  ==========  ==========
P to N     tt          ss_cold     ff_hot
=========  ==========  ==========  ==========
1.0        -1.20 fC    -1.07 fC    -1.31 fC
1.25       +0.001 fC   -0.040 fC   +0.095 fC
1.5        +1.20 fC    +0.99 fC    +1.50 fC
=========  ==========  ==========  ==========

The three corners move N and P together, so one ratio serves them all. Every switch with a
terminal on a summing node (``tgate_sum``, ``tgate_sum1`` to ``tgate_sum3``, ``tgate_reset``,
``tgate_small`` and ``tgate_ci4``) now has its PMOS 1.25 times as wide as its NMOS and no dummies.
The ``injection`` bench first read +0.71 fC at tt and +0.96 fC at ff_hot for ``tgate_sum`` and
+0.56 fC and +0.74 fC for ``tgate_reset``, the two cells drawn with two fingers, against under
0.1 fC for the single-finger cells. Both are now single fingers like the swept devices. The charge
into each side then reads (``injection``, one run a corner):

===============  ==========  ==========  ==========
switch           tt          ss_cold     ff_hot
===============  ==========  ==========  ==========
tgate_sum1       +0.026 fC   -0.001 fC   +0.043 fC
tgate_sum2       -0.003 fC   -0.042 fC   +0.102 fC
tgate_sum3       -0.100 fC   -0.094 fC   +0.013 fC
tgate_sum        -0.342 fC   -0.117 fC   -0.261 fC
tgate_reset      -0.052 fC   -0.081 fC   +0.060 fC
tgate_small      +0.031 fC   -0.006 fC   +0.051 fC
tgate_ci4        +0.012 fC   -0.004 fC   +0.026 fC
===============  ==========  ==========  ==========

The wide ``tgate_sum`` (CD1_4 and every CD2 switch) keeps -0.34 fC at tt, about 0.45 mV on C1,
so the ratio of a wide gate must be set on its own width. The budget of 0.1 mV equivalent at a
summing node is 0.075 fC on C1, which only the three narrowest cells meet at every corner.

Offset estimate after the noise redesign and the drawn slice
------------------------------------------------------------

With the redesigned OTAs, the drawn E1 slice in place of its schematic and the switches of the
previous section still in two fingers, ``sections`` read dc offset estimates of +2.32 mV at tt,
+0.69 mV at ss_cold and +16.5 mV at ff_hot, where the first and second frames after reset also
disagree by 0.8 mV. Every residual of E1's charge equation is now near -2 mV at tt and -3.6 mV to
-5.5 mV at ff_hot, and the kicks at the ends of T1 to T3 are +0.9 mV to +2 mV. The three changes
were not run apart, so the cause is not yet separated. E1's input pair now has 2.4 pA of gate
current at tt, and the extracted slice puts 540 fF on E1's summing node and 2.6 pF on its output
against estimates of 25 fF and 40 fF. The offset estimate is a row of the project's
configuration (``offset_estimate``, 1 mV) and stays open.

Loop and noise benches on the extracted slice
---------------------------------------------

With the extracted E1 slice and the switches without dummies, the operating point of ``e1_loop``
failed at tt in the T reset configuration (gmin and source stepping both failed, then "timestep
too small"), while ss_cold and ff_hot converged. Lowering the shunt that ngspice puts from every
node to ground from 1 TOhm to 1 GOhm made it converge. 1 GOhm is far above the impedance of any
capacitor in the loop at the crossover (about 160 kOhm for 1 pF at 1 MHz).

The ``noise`` bench groups each device's noise by its OTA's instance path, and the extraction
flattens the slice's device names, so the first run on the drawn slice found no E1 noise at
ff_hot and failed. The noise row is held on the schematic, so the bench now takes the slice back
to spice/e1_slice.spice in its own copy of the run's netlist. The same runs failed their
operating points at tt and ss_cold on the extraction.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the ``noise`` bench builds the in-band noise from the
instants at which a switch freezes a charge. At each instant the biquad is held in the switch
state of that moment, with static controls as the loop bench sets them and the split CI4 of the
offset scheme (CI4_1 to CI4_4, auto-zeroed together on E1's summing node in ticks 1 to 3 of T).
Every probe is read on the capacitor's own plates, behind its switches, so that the switches'
bandwidth is kept. The instants and their probes are these:

==========================  ====================================  =========================================
instant                     switch state                          frozen quantities
==========================  ====================================  =========================================
end of tick 3 of T          C1 shorted, four CI4_i on E1's        CI4's reference (shared by the four
                            summing node, C3a on E1's output      sections), C3a (E3's zero)
end of T                    CIN on vin, CI4_i floating            C1's state (the input sample)
end of Ti                   CD1_i, CD2_i, CD4_i and CI4_i         C1's state, CD1_i, CD2_i, CD4_i; in T4
                            connected                             also the held output
==========================  ====================================  =========================================

C1's state is the charge that stays on E1's summing node when the plates open. The node holds
only capacitors and a gate, so that charge is the node's total less what the opening plates take
away, and the bench reads it on those plates, weighted by their capacitance in units of C1. The
voltage across C1 itself is the wrong quantity, because noise faster than the switches only moves
charge between C1 and the node's parasitics. Read across C1, E1's sample at the end of T is
63 uV instead of 38 uV (the ``noise`` deck of that instant at tt, chosen sizes).

.noise runs once for each probe and once for the difference of every pair of probes. The device
contributions are summed for each OTA and integrated from 1 kHz to 1 GHz, which gives each OTA's
covariance of the frozen quantities at each instant. Below 1 kHz an OTA's noise is an offset that
the auto-zero and the differences remove. In the T1 runs at tt and ss_cold that were inspected,
less than 5% of any OTA's term lies below 16 kHz.

Each covariance goes through the frame recursion of the noise model. C1 carries the state, CD1_i
and CD2_i return their sample in the next frame, CD4_i's sample is first-differenced by E4 in the
next frame, and the CI4 reference of T is one source that enters all four sections. E4's reset
in T is the level that all four CI4_i are auto-zeroed against, so its kT/C is one shared source as
well, while E4's reset in each Ti is a new sample. E1's offset and its 1/f noise cancel in the
reference and in every difference. kT/C of every switched capacitor comes from the netlist's
capacitance at the corner. E3 and E5 add their in-band input noise directly, because their
offsets reach the output.

The model reproduces the in-band gains of the CI4 reference: 1.71 for one sample shared by the
four sections against 0.99 for four separate samples. A constant reference error reaches the
output 4 CI4 = 9.58 times, which is why the shared sample matters.

With the first-cut OTAs the estimate reads 440 uV at tt, 381 uV at ss_cold and 507 uV at ff_hot
(``noise``, schematic). The older bench, with each OTA as a follower into 1 pF, read 464 uV,
425 uV and 543 uV, with a different split. E4 now leads (291 uV at tt), then E1 (215 uV) and E2
(186 uV). E4's output noise reaches C1 through CI4 in every phase, and the noise of E4's summing
node and of E2's output is frozen on CD4_1, whose error reaches the output 3.75 times in rms.
kT/C comes to 151 uV at tt and 170 uV at ff_hot, of which 70 uV at tt is the shared E4 reset
of T.

Two failures of the bench itself were met. With the probes first read on the outer nodes (E2's
output against E4's summing node, for example), tens of megahertz of noise that the 4 um switch
and CD4_1 filter out were counted, and the estimate at ss_cold rose to 713 uV. ngspice's
integrated per-device totals (the noise2 plot) are wrong for the kit's OSDI devices and add up to
several times the total, so the bench integrates the per-device spectra itself.

Hand check of one sampled term
------------------------------

E1 at the end of T (the input sample) is checked against kT (1 + n) / (beta Cc) with the chosen
sizes at tt. The operating point gives gm1 = 228 uS at 8.75 uA and gm3 = 176 uS for the loads,
so n = gm3 / gm1 = 0.78, and Cc is 6.0 pF. An ac run of the same switch state with the drive on
vcm gives beta = v(e1_sum) / v(e1_out) = 0.410. This is below 0.5 because the summing node
carries about 0.33 pF of parasitics besides C1 and CIN, from the switches and the input device's
gate. The state
follows the summing node, v = (CIN / C1) v(e1_sum) = beta v(e1_out), so its variance is beta^2
times that of E1's output:

* kT (1 + n) / (beta Cc) = 4.14e-21 x 1.78 / (0.410 x 6.0e-12) = 2.99e-9 V2, 54.7 uV at E1's
  output, and 22.4 uV in C1's state after the factor beta.
* The bench's thermal noise of the pair and the loads in the state is 25.2 uV (``noise``, tt,
  schematic, split by device from the same run).

The two agree within 12%. The bench's whole E1 term at that instant is 38.4 uV. The rest is
what the one-pole formula leaves out: flicker noise of the first stage, mostly the 1 um loads
(13.6 uV), the second stage and Rz (19.9 uV), and the tail and bias diode (5.6 uV).

OTA redesign for noise
----------------------

Each OTA's sampled noise goes roughly as 1/Cc at a fixed GBW, so the pair current and Cc were
scaled together, E3's pair was moved into weak inversion, and E4's compensation was raised most.
The load devices could not be moved into strong inversion. At ss_cold the cascode's gate sits on
the load diode, and the pair keeps only about 0.1 V of Vds with the loads in weak inversion, so a
larger load Vgs would push the pair out of saturation. In weak inversion the loads carry the same
shot noise as the pair, whatever their gm. Five design points were simulated (``noise``,
``ota_open``, ``amps`` and ``startup`` at every corner, schematic):

=====  ==============  ==============  ==============  ========================
point  E1              E2              E3              E4
=====  ==============  ==============  ==============  ========================
first  4 uA, 1.5 pF    2 uA, 1.5 pF    1 uA, 1.5 pF    1 uA, 2 pF
B      8 uA, 3 pF      6 uA, 4.5 pF    1 uA, 1.8 pF    4 uA, 13 pF
C      20 uA, 7.5 pF   12 uA, 9 pF     2 uA, 3.6 pF    8 uA, 26 pF
C2     as C            as C            as C            13 uA, 26 pF
D      16 uA, 6 pF     12 uA, 9 pF     2 uA, 3.6 pF    9 uA, 18 pF, sink 11 uA
E      as D            as D            as D            as D
=====  ==============  ==============  ==============  ========================

Each entry gives the tail current and Cc. Point E has the pairs of E1 and E2 at 1 um instead of
2 um, with the same W/L. The results:

=====  ===========  =========  =========  =========  ==================  ==================
point  current, tt  noise, tt  ss_cold    ff_hot     e1_settle, tt       e1_settle, ss_cold
=====  ===========  =========  =========  =========  ==================  ==================
first  70.2 uA      440 uV     381 uV     507 uV     3.19 us             3.45 us
B      82.5 uA      278 uV     240 uV     324 uV     not run             not run
C      108.0 uA     231 uV     199 uV     272 uV     5.65 us             not run
C2     112.8 uA     234 uV     202 uV     276 uV     5.49 us             7.71 us
D      111.6 uA     248 uV     212 uV     283 uV     3.18 us             3.17 us
E      111.3 uA     247 uV     212 uV     282 uV     3.18 us             3.17 us
=====  ===========  =========  =========  =========  ==================  ==================

The current is the sum of the five OTAs (``ota_open``, tt) and the bias cell (``startup``, tt).
Points C and C2 broke E1's settling. In C, E4's output ramped for 2.7 us in every phase of
``e1_settle``: a 300 mV step at E1 swings E4 by up to 1 V, and E4's second stage, whose 3.6 uA
sink was left at the first cut's value, slewed its 26 pF Cc at 0.14 V/us. Raising only E4's tail
(C2) did not help. Point D sets E4's Cc to 18 pF, its tail to 9 uA (0.5 V/us into Cc, as in the
first cut) and its sink to 11 uA, and moves 4 uA from E1's tail to pay for it.

Point D raised E1's gate current at tt from 1.8 pA to 7.2 pA (scratch operating point of E1 as a
follower), because its pair of 80 um by 2 um has four times the first cut's gate area, and that
current lands on E1's summing node, which the offset budget holds to a fraction of a femtocoulomb
a frame. Point E gives E1 a pair of 40 um by 1 um and E2 one of 60 um by 1 um. The W/L and so
gm1 are kept, the gate area of E1 is the first cut's, and E1's gate current is 2.4 pA. Its larger
1/f noise is removed by the auto-zero of E1's summing node.

Point E is the design. Its currents at tt are E1 43.1 uA, E2 32.7 uA, E3 5.7 uA, E4 21.5 uA and
E5 2.7 uA (``ota_open``), with 5.6 uA in the bias (``startup``), 111.3 uA in all against the
115 uA budget. Every GBW is held (E1 5.6 MHz, E2 3.1 MHz, E3 1.3 MHz, E4 0.64 MHz at tt). Its
noise terms and shares of the power are these (``noise``, schematic):

=========================  =========  =========  =========
term                       tt         ss_cold    ff_hot
=========================  =========  =========  =========
E1                         123 (25%)  103 (24%)  141 (25%)
E4                         123 (25%)  100 (23%)  138 (24%)
E2                         79 (10%)   63 (9%)    94 (11%)
E3                         40 (3%)    29 (2%)    46 (3%)
E5                         18 (1%)    18 (1%)    19 (1%)
kT/C, all capacitors       151 (37%)  138 (42%)  170 (37%)
total                      247 uV     212 uV     282 uV
=========================  =========  =========  =========

The auto-zero of the four CI4_i at the end of tick 3 of T is the largest single item. At tt it
brings 152 uV of the 247 uV (38% of the power): E4's output noise in the shared reference
(106 uV), E1's (79 uV) and the shared kT/C of E4's reset in T (70 uV), all carried 1.71 times into
the band (``noise``, tt, point E, split by instant from the same run). Four independent samples
of the same size would reach the output only 0.99 times, which would bring the item to about
88 uV.

Point E misses the specification's 200 uV at every corner, and the 150 uV goal by more. kT/C
alone leaves 105 uV for the OTAs at ff_hot, against 224 uV now, a factor of 4.6 in power. At a
fixed GBW and slew rate that needs about 4.6 times the tail and sink currents of E1, E2 and E4
(90 uA at tt), roughly 320 uA more. Larger units of the E4 group would lower the largest kT/C terms (CD4, the
shared E4 reset and E4's resets), but twice the E4 unit doubles CD4_1, the 16.7 pF that E2
drives, and E2's second stage with it. Extra compensation switched in for the last tick lowers
only the noise whose loop settles within that tick: E1's (its loop time constant is about 50 ns)
and E2's (about 0.15 us, from its 1.07 MHz crossover in T1). E4 leads through its output and its
summing node, and E4's loop crosses over at 0.08 MHz in T1 (``amps``, tt), a time constant of
about 2 us, longer than a tick. The switched compensation was therefore not built. The levers
left in the OTAs themselves are longer loads against their flicker noise and a smaller Rz, as the
hand check shows.

The chosen sizes keep every stability and gain row (schematic). The loop margins at ss_cold and
ff_hot and the settling at ff_hot were run with point D, whose only difference is the length of
the E1 and E2 pairs.

==========================  ========  ========  ========  ======================
figure                      tt        ss_cold   ff_hot    bench
==========================  ========  ========  ========  ======================
least DC gain (E5)          68.6 dB   68.3 dB   68.6 dB   ``ota_open``
least DC gain of E1 to E4   74.2 dB   75.6 dB   72.3 dB   ``ota_open``
least phase margin          77.0 deg  81.8 deg  69.3 deg  ``amps`` (E5 follower)
bias start-up               1.67 us   1.67 us   1.47 us   ``startup``
E1 loop, least margin       73.2 deg  77.6 deg  72.7 deg  ``e1_loop`` (T1; T4 at ff_hot)
E1 settling, worst phase    3.18 us   3.17 us   3.18 us   ``e1_settle`` (T4)
==========================  ========  ========  ========  ======================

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

The figures of this section come from the first drawing, with the first-cut OTAs and the switches
with dummies. The script takes every size from the netlists, so the slice was redrawn with the
redesigned OTAs and the switches without dummies, and then read 123,140 um2 (``signoff run`` of
the E1 slice configuration on a clean clone) with DRC, LVS and its row passing. With the bus
switches in 20 um fingers it read 103,180 um2, and with the held-off NMOS of section Leakage into
E1's summing node it read 110,156 um2 (619.28 um by 177.95 um). Re-routed by role (section Wiring
parasitics of the E1 slice), with both changes, it reads 121,890 um2 (623.44 um by 195.51 um). The
picture above is of this last drawing. The wiring capacitance of each net has not been tabled again.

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
netlist is headed "e1_slice, extracted by Magic") and reads 61.59 deg in T1. The sections and settling benches have since run on the redrawn
extraction (see Results in the project overview), and the step bench has not finished on it. Three parasitics are large enough to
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

Memory leakage of the switches without dummies
----------------------------------------------

The ``leakage`` bench holds every floating plate of the circuit with a 0 V source and reads the
operating-point current into it, over one frame of 62.5 us. The plates are those of the switches
in the netlists: CD1_1 to CD1_4 on ``tgate_sum1`` to ``tgate_sum3`` and ``tgate_sum``, CD2 on
``tgate_sum``, CD4 and C3a on ``tgate_small``, CI4_1 to CI4_4 on ``tgate_ci4``, and the hold node
in ``th``. Only the summing-side plate of a memory counts, because its bus plate is driven again
before the charge is read. Memory plates sit at vcm with their summing node. The CI4_i plates
follow E4's output while they float, so two are held at vcm + 0.4 V and two at vcm - 0.4 V with
E1's summing node at vcm. The hold node sits at one end of the swing with E3's output at the
other. The row ``memory_leakage`` holds the worst plate to 0.25 fC at every corner (schematic
cells, ``signoff sim`` of ``leakage``, one run a corner):

=========  ==========  ==========  ==========
group      tt          ss_cold     ff_hot
=========  ==========  ==========  ==========
CD1        0.220 fC    0.041 fC    2.379 fC
CD2        0.221 fC    0.042 fC    2.380 fC
CD4        0.055 fC    0.011 fC    0.591 fC
CI4        0.100 fC    0.019 fC    0.839 fC
C3a        0.055 fC    0.011 fC    0.591 fC
hold       0.013 fC    0.002 fC    0.160 fC
worst      0.221 fC    0.042 fC    2.380 fC
=========  ==========  ==========  ==========

The row is met at tt and ss_cold and missed at ff_hot by a factor of 9.5. Single devices in
scratch operating points (ff_hot, 1 um wide, L = 0.13 um, plate and far side at vcm) give the
cause. An off NMOS loses 0.77 pA from each diffusion into its gate at vss, by tunnelling at the
gate edge. An off PMOS gains 2.44 pA at each diffusion, 1.36 pA from its gate at vdd and 1.08 pA
from its n-well. A gate with its PMOS 1.25 times its NMOS therefore gains about 2.3 pA per um of
NMOS width on each side (0.21 pA at tt, 0.04 pA at ss_cold). The budget is 4.0 pA a plate, so at
ff_hot no switch of this kind may have more than about 1.75 um of NMOS on a floating plate. The
currents do not depend on the channel length between 0.13 um and 1 um.

These changes were tried in the same scratch decks and none meets the row, so the cells are
unchanged:

* The PMOS well on vcm removes the well current and leaves 0.93 pA per um.
* A PMOS of 0.32 times the NMOS nulls the leakage within 0.015 pA per um at all three corners,
  but leaves the opening charge of an 8 um gate near -4.5 fC (the slope of the ratio sweep in
  section Summing-node switches without dummies), sixty times the 0.075 fC of the summing nodes.
* A held-off NMOS on each side, 1.5 times the switch NMOS, nulls the leakage at vcm within
  0.07 pA per um at all three corners. Its tunnelling rises steeply with the plate voltage,
  however, and the net is -3.7 pA and +2.5 pA per um at vcm + 0.15 V and vcm - 0.15 V. A small
  memory's plate moves that far in a frame at ff_hot, because its bus switch leaks up to 2.5 nA
  into the bus plate (0.17 V on CD1_1's 0.92 pF) and the summing plate follows it.
* CI4_i's plate at vcm +-0.4 V gains 4.4 pA to 6.5 pA per um of NMOS, so ``tgate_ci4`` would need
  less than 0.6 um.

The gate tunnelling falls by about five times for 0.3 V less between gate and diffusion, so off
levels nearer to mid-rail or switches sized for leakage rather than R_on are the remaining
levers, and both change the phase drivers or the settling. The row stays open. The same
currents load every summing node: E1's carries about 61 um of off switch NMOS, which comes to
about 140 pA at ff_hot and matches the drift that ``e1_settle`` reads there (next section).

E1 settling against the final value
-----------------------------------

``e1_settle`` read settling against E1's output at the end of the phase, which hides a tail that
is still moving there. The bench now holds the phase under test for eight more ticks in the
configuration of its last tick and centres the 0.1% band on a line through the last four ticks
of that hold. The line takes out the constant drift of the summing nodes' leakage, which is
printed as ``drift_<phase>_mv_per_us``. The bench fails if the slopes of the two halves of that
window differ by more than a quarter of the band over it, because a line that still bends would
hide a slow tail. It also prints the settling against the output at the very end of the hold
(``settle_held``) and against the end of the phase (``settle_end``, the old reading). The
settling figures, in us, from the extracted E1 slice (``signoff sim`` of ``e1_settle``):

=========  ======  ==========  ==========  ==========  ==========  ==========
corner     figure  T           T1          T2          T3          T4
=========  ======  ==========  ==========  ==========  ==========  ==========
tt         new     0.71        1.622       1.876       2.156       3.172
tt         end     0.70        1.632       1.876       2.156       3.172
ss_cold    new     0.815       2.958       3.340       3.015       3.173
ss_cold    end     0.815       2.958       3.340       3.015       3.173
ff_hot     new     0.60        1.644       1.844       1.677       3.181
ff_hot     end     1.67        5.464       2.034       1.617       3.171
ff_hot     held    14.18       17.97       12.20       7.807       6.251
=========  ======  ==========  ==========  ==========  ==========  ==========

The worst phase (``settle_us``, the ``e1_settling`` row) reads 3.172 us at tt, 3.340 us at
ss_cold and 3.181 us at ff_hot against 6 us. The old bench at tt read the same figures as the new
bench's end reading (run of the old bench at tt). No slow tail was found: the output at the end of
the phase is within 0.4 uV of the line at tt and ss_cold and within 5.5 uV at ff_hot. At ff_hot,
however, E1's output drifts by -0.184 mV/us in T and -0.110 mV/us in T1, and the old reading
counted that drift as settling (5.464 us in T1). Read against the end of the hold, the drift
carries the output out of the band for most of the hold, so that reading depends on the length
of the hold and gates nothing. The ff_hot ``held`` figures were computed from that run's
waveforms with the bench's final code, and the tt run is of the final code. The ss_cold and
ff_hot runs were made before ``settle_held`` was printed and are otherwise the same code. The
drift is the leakage of the previous section and is left to the ``memory_leakage`` and
``offset_estimate`` rows.

Leakage into E1's summing node
------------------------------

At ff_hot the residuals of E1's charge equation grew with the section (``sections``, schematic:
-1.8, -3.2, -4.9 and -6.4 mV), and E1's output ramped at a constant rate while it evaluated. A
probe of the floating CI4_i plates in the same run showed them drifting by only 36 uV a phase,
about 0.09 mV at the output, so their leakage was not the cause. The cause is the off switches on
the summing node. As in the previous section, their leakage is gate-edge tunnelling and the PMOS
well junction, and the PMOS side dominates. Per um of width and terminal, an off sg13_lv_nmos
draws 0.089 pA (tt), 0.011 pA (ss_cold) and 0.756 pA (ff_hot) from a node at vcm, and an off
sg13_lv_pmos delivers 0.248, 0.043 and 2.505 pA. With the PMOS 1.25 times the NMOS for zero
opening charge, every switch pushed current into the summing node, about 150 pA in all at ff_hot.
That is 1.5 fC in the ten ticks that E1 integrates, about 2 mV at E1's output a phase, against the
0.1 mV of the offset budget of the architecture (section Offset).

Every switch cell with a terminal on a summing node (``tgate_sum``, ``tgate_sum1`` to
``tgate_sum3``, ``tgate_reset``, ``tgate_small`` and ``tgate_ci4``) therefore carries a held-off
NMOS on each side, with its drain and source on that side and its gate and bulk at vss. It draws
1.51 pA per um at ff_hot and switches no charge. At 1.571 times the switch's NMOS it nets the
PMOS's current and the switch NMOS's own draw on that side to zero at ff_hot:

===============  ===========  ==================  =======
cell             switch NMOS  held-off NMOS,      fingers
                              each side
===============  ===========  ==================  =======
tgate_sum        16 um        25.14 um            2
tgate_sum3       13 um        20.42 um            2
tgate_reset      12 um        18.85 um            1
tgate_sum2       9 um         14.14 um            1
tgate_small      4 um         6.28 um             1
tgate_sum1       3 um         4.71 um             1
tgate_ci4        2 um         3.14 um             1
===============  ===========  ==================  =======

The two widest are drawn in two fingers, so that no finger in the slice's device row is taller
than the 20 um fingers of the bus switches. Two fingers draw within 0.1% of the current of one
(scratch operating point of a single device at each corner). The bus switches carry no
compensation. On their plate side it moved the ff_hot estimate to -6.1 mV in a schematic trial,
because the memory plates move by +-0.15 V, and the tunnelling of the held-off device rises
steeply with the plate voltage.

With both sides of every off switch at vcm, the current into E1's summing node reads as follows
(scratch operating point, schematic cells, in pA). E1's gate current is read here with E1 as a
follower on its bias-cell output. At ff_hot it reads -9.08 pA, against -6.57 pA in an earlier
scratch deck, which put the total before compensation at 147.6 pA.

===============  =========  =========  =========  =========  =========  =========
source           tt         tt         ss_cold    ss_cold    ff_hot     ff_hot
                 before     after      before     after      before     after
===============  =========  =========  =========  =========  =========  =========
tgate_reset      +2.65      -0.71      +0.50      +0.07      +28.5      +0.07
tgate_small      +0.88      -0.25      +0.17      +0.02      +9.45      -0.06
tgate_sum1       +0.66      -0.19      +0.13      +0.02      +7.07      -0.07
tgate_sum2       +1.99      -0.54      +0.38      +0.05      +21.4      +0.02
tgate_sum3       +2.87      -0.78      +0.55      +0.08      +30.9      +0.10
tgate_sum        +3.54      -0.95      +0.67      +0.10      +38.1      +0.15
tgate_ci4 (x4)   +1.74      -0.52      +0.33      +0.04      +18.7      -0.36
E1's gate        -2.44      -2.44      -0.76      -0.76      -9.08      -9.08
total            +11.9      -6.4       +2.0       -0.4       +145.1     -9.2
===============  =========  =========  =========  =========  =========  =========

What remains is mostly E1's own gate current. The NMOS tunnelling falls less than the PMOS
current from ff_hot to tt, so the switches overshoot to -3.9 pA at tt, which still leaves the node
with half the current it had. The summing node stays within a millivolt of vcm, because E1 holds
it, so the voltage dependence that defeats this compensation on a memory plate does not arise
there.

The offset estimate and the residuals of frame 2 read as follows (``sections``, extracted E1
slice, reltol 1e-4, in mV). Both designs were drawn by the same script, with the bus switches
in 20 um fingers. The design without compensation reads +2.45 mV at tt on this drawing, against
+1.98 mV on the drawing in 5 um fingers.

=====================  =======  =======  =======  =======  =======  =======
figure                 tt       tt       ss_cold  ss_cold  ff_hot   ff_hot
                       before   after    before   after    before   after
=====================  =======  =======  =======  =======  =======  =======
P0                     -1.141   -1.205   -0.672   -0.772   -0.882   -1.430
residual, section 1    -2.187   -2.295   -1.406   -1.580   -3.581   -2.884
residual, section 2    -2.049   -1.825   -1.585   -1.658   -4.365   -1.561
residual, section 3    -2.421   -2.072   -1.727   -1.769   -5.504   -2.054
residual, section 4    -2.437   -1.864   -1.411   -1.367   -5.754   -1.580
sum of the four kicks  +5.507   +6.216   +4.600   +5.171   +2.119   +5.034
dc_offset_frame2_mv    +2.446   +0.636   +0.856   +0.431   +16.203  +1.613
=====================  =======  =======  =======  =======  =======  =======

The residuals at ff_hot no longer grow with the section. They lie between -1.6 mV and -2.9 mV,
against -1.8 mV to -2.3 mV at tt. The row ``offset_estimate`` is met at tt and ss_cold and missed
at ff_hot by 0.61 mV. There the first section keeps the largest residual (-2.88 mV) and the kick
at the end of T is -0.62 mV, against +0.08 mV at tt. These have not been traced further. The
first and second frames after reset now differ by up to 0.30 mV (tt: +0.347 mV and +0.636 mV),
against 0.03 mV before. The tt run was repeated at reltol 1e-5 in a scratch copy of the
configuration and read +0.614 mV, 0.022 mV from the run at 1e-4.

The same run of ``sections`` at tt also took the eight fixed-seed mismatch samples of
``offset_mismatch``. They read -1.89 mV to +1.73 mV (mean +0.45 mV, sigma 1.37 mV), five of them
outside 1 mV. The estimate less P0 lies between +1.69 mV and +1.91 mV (sigma 0.075 mV), so the
spread is again E1's own offset in P0, whose sigma is now 1.34 mV against 0.67 mV in the earlier
eight samples. The cause of that larger spread has not been looked at. The ff_hot run took the
same samples (-1.43 mV to +2.89 mV), which no row judges.

The held-off devices also sit on the memory plates, and there they cut the leakage of CD1, CD2,
CD4 and C3a by about 3.5 times at tt and by 120 to 330 times at ff_hot (``leakage``, schematic
cells, in fC):

=========  =======  =======  =======  =======  =======  =======
group      tt       tt       ss_cold  ss_cold  ff_hot   ff_hot
           before   after    before   after    before   after
=========  =======  =======  =======  =======  =======  =======
CD1        0.220    0.061    0.041    0.005    2.379    0.007
CD2        0.221    0.061    0.042    0.007    2.380    0.009
CD4        0.055    0.016    0.011    0.002    0.591    0.005
CI4        0.100    0.264    0.019    0.040    0.839    1.946
C3a        0.055    0.015    0.011    0.002    0.591    0.003
hold       0.013    0.013    0.002    0.002    0.160    0.160
worst      0.221    0.264    0.042    0.040    2.380    1.946
=========  =======  =======  =======  =======  =======  =======

CI4 is now worse at every corner and sets the row, so ``memory_leakage`` is now missed at tt as
well. The CI4_i plates sit at vcm +-0.4 V while they float, where the tunnelling of the plate-side
device no longer balances the switch. A scratch run of ``leakage`` with the plate-side device
taken out of ``tgate_ci4`` brought CI4 back to 0.100 fC at tt, 0.019 fC at ss_cold and 0.839 fC at
ff_hot, with every other group unchanged. That variant was not drawn or run on the other benches.

The added junction and overlap capacitance costs E1 about 2 deg of margin and up to 0.19 us of
settling, and both rows keep their margin (extracted E1 slice, ``e1_loop`` and ``e1_settle``):

===================================  ========  ========  ========  ========
figure                               ss_cold   ss_cold   ff_hot    ff_hot
                                     before    after     before    after
===================================  ========  ========  ========  ========
least margin (T, reset closed), deg  75.95     73.77     67.63     65.80
margin in T1, deg                    87.50     83.75     72.71     71.72
settling, worst phase, us            3.348     3.463     3.181     3.189
settling in T1, us                   2.949     3.137     1.629     1.780
drift in T, mV/us                    -0.0014   +0.0004   -0.200    -0.056
drift in T1, mV/us                   +0.0005   +0.0035   -0.110    +0.129
===================================  ========  ========  ========  ========

The worst settling lies in T2 at ss_cold and in T4 at ff_hot, before and after. At tt the least
margin is 67.52 deg, in T with the reset closed (``signoff run`` of the E1 slice configuration),
and the worst settling is 3.173 us, in T4 (``e1_settle``).

The drift in the T1 hold at ff_hot changed sign and now comes through the stages beyond E1.
E4's output ramps at -0.129 mV/us and E2's at +0.024 mV/us in the hold, against +0.036 mV/us and
-0.005 mV/us before (a copy of the ``e1_settle`` deck of T1 at ff_hot that also saves E2's and
E4's nodes). Their summing-node switches carry the same compensation, which leaves mainly the
OTAs' own gate currents on those nodes. Those currents were not measured.

The extraction of the drawn slice now holds 265 MOS devices against 241. Before the re-routing of
the slice, it was 619.28 um by 177.95 um, 110,156 um2 (``e1_slice.area_um2``), and carries 5.03 pF of wiring capacitance
(``e1_slice.wiring_fF``). The device row is wider, so the capacitor array is again 3 rows by 13
columns. The slice passes DRC, LVS and its loop row (``signoff run`` of the E1 slice
configuration). The step runs have not been repeated on the compensated cells.

Crossings of the ranges
-----------------------

The locked corners pair slow transistors with the low supply, cold and wcs passives, and fast
transistors with the high supply, hot and bcs passives. Four crossings are added in a
configuration that CI does not run, which includes the models configuration and adds only its
corners (``make crossings``). Each sets vcm to half its supply.

============  =======  ====  =====  ====  ====  =======================================
corner        process  vdd   temp   res   cap   nearest locked corner, and what differs
============  =======  ====  =====  ====  ====  =======================================
ss_cold_high  ss       1.32  0 C    wcs   wcs   ss_cold, supply
ff_hot_low    ff       1.08  70 C   bcs   bcs   ff_hot, supply
ss_cold_bcs   ss       1.08  0 C    bcs   bcs   ss_cold, passives
ff_hot_wcs    ff       1.32  70 C   wcs   wcs   ff_hot, passives
============  =======  ====  =====  ====  ====  =======================================

The passives are crossed at the transistors' own supply and temperature rather than at 1.2 V and
27 C, so that each crossing differs from its locked corner in one respect and the two figures can
be compared directly. The hbt corner follows the transistors (no HBT is used).

Each block's shortest bench was run once at each crossing (``make crossings`` on the circuit of
be9a6c6, with the replicas on E2's and E3's resets and C1's trim, one run a bench and corner,
without the mismatch rows). The figures of ``e1_loop``, ``e1_settle`` and ``sections`` come from
the extracted E1 slice with the other stages from their schematics, and every other figure from
the schematic. The ss_cold and ff_hot columns of the slice's benches are from the clean-clone CI
run of 68dc8ee, ``injection`` from ``signoff sim`` at 6dd8f73, and the other blocks' from the
earlier run of this table, since none of them has changed. The step, noise and leakage benches
were not run at the crossings.

=========  ==============================  ==============  =======  ============  ===========  ======  ==========  ==========
bench      figure                          limit           ss_cold  ss_cold_high  ss_cold_bcs  ff_hot  ff_hot_low  ff_hot_wcs
=========  ==============================  ==============  =======  ============  ===========  ======  ==========  ==========
amps       least phase margin (deg)        55 min          81.8     83.5          71.4         69.3    67.9        79.9
ota_open   least DC gain of E1 to E4 (dB)  66 min, budget  75.6     76.6          75.0         72.3    71.2        72.7
ota_open   DC gain of E5 (dB)              66 min, budget  68.25    70.24         68.10        68.64   65.998      68.59
ota_open   OTA and bias current (uA)       none here       82.0     92.3          99.5         153.6   140.5       127.3
bias_op    each output at 0.3 V (uA)       none            0.780    0.835         0.955        1.341   1.271       1.094
startup    start_us                        20 max          1.67     1.83          1.53         1.47    1.43        1.61
switches   ron_sum_ohm                     none            4626     564           4626         174     342         174
switches   q_inj_fc                        none            0.48     0.79          0.55         2.33    1.27        1.86
drivers    t_sum_open_ns                   before bus      1.01     0.66          1.01         0.53    0.72        0.53
drivers    t_bus_open_ns                                   2.89     1.91          2.94         1.53    2.07        1.54
injection  tgate_sum, each side (aF)       none            -121     -470          -121         -304    -228        -304
e1_loop    pm_deg, least                   55 min          76.54    75.75         69.92        70.39   69.56       75.29
e1_settle  settle_us, worst phase          6 max           4.070    3.164         4.496        3.180   3.188       3.174
sections   dc_offset_frame2_mv             -1 to +1        +0.601   +0.641        +0.713       -1.183  +0.746      -0.810
=========  ==============================  ==============  =======  ============  ===========  ======  ==========  ==========

The first rerun of ``make crossings`` also ran the mismatch rows, because ``signoff sim`` runs
every row with samples unless told otherwise, and it had started eight samples of ``e1_loop`` at
ss_cold_high when it was stopped. The target now passes ``--samples 0``, since the crossings are
about the ranges and the mismatch rows are held at tt.

Every locked row holds at every crossing, and so does the offset estimate, which misses at ff_hot
itself (-1.183 mV). The least margins stay at
ff_hot_low: E1's loop reads 69.56 deg in T with the reset closed, and the E5 follower 67.9 deg.
At ss_cold_bcs the least amplifier margin (E5 again) falls from 81.8 deg to 71.4 deg, with 22% more
bias current through the bcs resistor, and E1 settles in 4.50 us in T1. Start-up stays under
2 us. The supply current row holds at tt only, and the OTAs and bias draw 140.5 uA at ff_hot_low
against 153.6 uA at ff_hot. On-resistance, driver delays and the injection into ideal sources
follow the transistors and the supply alone, so in them ss_cold_bcs repeats ss_cold and
ff_hot_wcs repeats ff_hot. Each driver opens the summing side before the bus side at every
corner.

The offset estimate, which read +1.40 mV at ss_cold_high and +13.7 mV at both ff crossings in
the earlier run of this table, before the held-off NMOS, the narrow CI4 switch, C1's own reset
cell and the leakage replicas, now reads within +-0.81 mV at every crossing. The opening charge of
``tgate_sum`` still grows at the high supply (-470 aF at ss_cold_high against -121 aF at ss_cold),
because the PMOS to NMOS ratio of 1.25 was set on the locked corners, but the estimate no longer
follows it. The drift after reset was not run at the crossings; at ff, 1.32 V, 27 C, which no
crossing holds, it rings to -4.19 mV (section The drift after reset with zero input).

E5's DC gain as a follower falls to 65.998 dB at ff_hot_low, against the budget of 66 dB at every
corner and output level, at an output of vcm + 0.3 V (0.84 V on 1.08 V). A sweep of the output
level at ff_hot_low (scratch deck of E5 and the bias from ``ota_open``) reads 69.2 dB at 0.24 V,
68.9 dB at vcm, 67.5 dB at vcm + 0.2 V and 66.0 dB at vcm + 0.3 V. At the top level the first
stage's output sits only 0.01 V above the input, so the input pair keeps 0.15 V of Vds, and the
output PMOS keeps 0.24 V. It is the input range of an NMOS pair with diode PMOS loads on the low
supply at fast and hot. The miss lies beyond the swing that the output needs on 1.08 V (a 200 mV
step and about 330 mVpp in band), and a change to E5's loads would move its phase margin, which is
least at this corner (67.9 deg). It is kept as an open item.

Mismatch draws in the kit
-------------------------

The kit keeps its mismatch in library sections of their own. The plain sections of the MOS and
capacitor corner libraries (``mos_tt``, ``cap_typ`` and their corners) draw nothing: the plain
sg13_lv models pass a zero threshold shift, and the plain cap_cmim has ``mm_ok = 0`` and a fixed
scale of 1. The ``_mismatch`` sections (``mos_tt_mismatch``, ``cap_typ_mismatch``) load models in
which every sg13_lv instance draws a threshold shift, a mobility factor and small shifts of W and
L, and every cap_cmim instance draws a scale factor, unless the instance sets ``mm_ok = 0``. The
threshold shift has a sigma of 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over the square root of
m W L, and the capacitor's scale 1% over the square root of its area in um2. No netlist of the
project sets ``mm_ok``.

With ``--samples`` or a row's ``samples``, signoff heads each sample's deck, and the
``$SIGNOFF_HEADER`` of a command bench, with the ``_mismatch`` sections of every device library and
a seed of its own (``.option seed``, 1 to N for the default draw, which ``signoff run`` uses).
Without samples the header takes the plain sections. signoff therefore serves mismatch for both
device types, and no tool row is needed. The extraction of the E1 slice keeps each transistor
finger and each capacitor, dummies included, as its own instance, so every finger and every unit
draws on its own.

A scratch deck (not kept) with two cap_cmim of 10 um by 10 um, two diode-connected sg13_lv_nmos
and one sg13_lv_pmos of 10 um / 1 um at 1 uA was run through ``signoff sim`` at tt, and read the
capacitance from an ac current at 1 MHz and Vgs from an operating point:

=======================  =========  =========  ==========  ==========  ==========
run                      C1         C2         Vgs N1      Vgs N2      Vgs P
=======================  =========  =========  ==========  ==========  ==========
no samples               151.60 fF  151.60 fF  180.69 mV   180.69 mV   358.65 mV
sample 1                 151.43 fF  151.77 fF  179.81 mV   179.50 mV   358.99 mV
sample 2                 151.49 fF  151.75 fF  178.72 mV   179.72 mV   358.79 mV
sample 3                 151.36 fF  151.59 fF  182.39 mV   180.64 mV   359.93 mV
sigma of 20 samples      0.13 fF    0.12 fF    1.29 mV     1.28 mV     0.68 mV
sigma from the kit       0.15 fF    0.15 fF    1.23 mV     1.23 mV     0.70 mV
=======================  =========  =========  ==========  ==========  ==========

Every device type differs between samples and between two instances of one sample, and the
spread agrees with the kit's figures within what 20 samples resolve. A seed repeats its draw:
seed 11 gave the same three capacitances in two separate runs.

E1 offset forced on the auto-zeroed summing node
------------------------------------------------

To show that CI4_1 to CI4_4 no longer carry E1's offset, a scratch run placed a 2 mV source in
series with E1's non-inverting input (the four fingers on vcm, in a copy of the run's netlist,
not kept) and ran ``sections`` at tt on the extracted E1 slice. The figures without the source
come from ``signoff sim`` of ``sections`` at tt on the same tree, and agree with the offset
estimate row. Frame 2 after reset reads:

=============================  ============  =============  =========
figure                         without       with 2 mV      change
=============================  ============  =============  =========
P0                             -1.149 mV     -3.132 mV      -1.983 mV
sum of the four residuals      -7.493 mV     -7.389 mV      +0.104 mV
sum of the four kicks          +4.358 mV     +4.313 mV      -0.045 mV
dc offset estimate             +1.984 mV     -0.057 mV      -2.041 mV
=============================  ============  =============  =========

With CI4 reset to vcm the estimate would have moved 9.6 times the forced offset, 19.2 mV. It
moved 2.04 mV, 1.02 times. The residuals and kicks, which hold the charge that CI4 passes to C1,
moved by 0.10 mV and 0.05 mV. The rest is P0, which the bench reads as E1's output against vcm,
so it holds E1's own offset once. E3 takes its zero from E1's output while E1 is in unity gain in
T, so that share is expected to cancel at vout. This was not run on the step bench. Note that the
estimate therefore counts each sample's E1 offset once, which makes a mismatch row on it
pessimistic by that offset.

Fixed-seed mismatch at tt
-------------------------

Two rows of the project's configuration hold the offset after reset and E1's loop margin in
eight mismatch samples at tt (``offset_mismatch`` and ``e1_margin_mismatch``). Both benches ran
through ``signoff sim`` with ``--samples 8`` and the default seeds 1 to 8, which ``signoff run``
uses, on the extracted E1 slice with the other blocks from their schematics. Every figure below is
the frame-2 value of ``sections`` or the least margin of ``e1_loop`` over its six phase
configurations. Sigma is the sample standard deviation.

==================================  =========  =========  =========  =========  =============
figure                              min        max        mean       sigma      no mismatch
==================================  =========  =========  =========  =========  =============
dc offset estimate                  +1.58 mV   +3.63 mV   +2.52 mV   0.71 mV    +1.98 mV
P0                                  -1.56 mV   +0.29 mV   -0.67 mV   0.67 mV    -1.15 mV
estimate less P0                    +3.11 mV   +3.34 mV   +3.19 mV   0.07 mV    +3.13 mV
E1 loop, least phase margin         67.55 deg  69.27 deg  68.64 deg  0.61 deg   68.46 deg
==================================  =========  =========  =========  =========  =============

Every sample misses the 1 mV of ``offset_mismatch``, and the row stays open. The spread of the
estimate is nearly all P0, which holds E1's own offset once (section E1 offset forced on the
auto-zeroed summing node), and its sigma of 0.67 mV is below the 1.2 mV that the design review
estimated for E1's offset (finding R2). The charge that the residuals and kicks carry (the
estimate less P0) moves by only 0.07 mV, so the mismatch of the switches and capacitors adds
little. The miss is the systematic charge of the offset estimate row.

The least margin lies in the T reset configuration in every sample and holds 55 deg by more than
12 deg, so ``e1_margin_mismatch`` is met. The row was added to the configuration after this run
had started, so its verdict was read from the run's figures and has not yet been printed by
signoff.

Each sample of ``sections`` took 13 to 18 minutes on one core with the machine loaded, and the
eight samples with the run without mismatch took 71 minutes on two cores. Each sample of
``e1_loop`` took about 3 minutes.

Step runs of the present design
-------------------------------

The present design (CI4 auto-zeroed, switches without dummies, the OTAs of the noise redesign,
the drawn slice with its bus switches in 20 um fingers) ran the whole step bench for the first
time at reltol 1e-4 (``signoff sim`` of ``step`` and ``step_negative``, four runs at once, one a
corner, extracted E1 slice):

==================  ==========  ==========  ==========  =============
figure              tt          ss_cold     ff_hot      wall time
==================  ==========  ==========  ==========  =============
error_pct, up       8.08%       7.64%       14.59%      81 to 80 min
error_pct, down     -           8.95%       -           78 min
offset before step  -1.21 mV    -0.48 mV    -5.15 mV
idd_ua              105.1 uA    77.1 uA     146.5 uA
==================  ==========  ==========  ==========  =============

Every corner misses the 2% rows by the same shape. Up to frame 30 the measured output of frame k
is within about 1% of the ideal output of frame k + 1 (at tt 65.3 mV against 64.5 mV at frame 18,
144.7 mV against 143.2 mV at frame 24), and after the peak it falls short (187.4 mV against
203.5 mV at frame 45). A run of ``sections`` with the 200 mV step (scratch, tt, schematic slice)
found E1's charge equation satisfied in every section with the step present, to within the
residuals of the zero-input run (-0.02 mV to -1.6 mV), so E1's own coefficients hold and the
summing-node offset accounts for a few millivolts only. The remaining suspects are the
second-difference path through E2, E4 and CI4, whose gain the residual takes from the measured
E4 output and so cannot check, and the timing of the input and hold in the frame. The cause,
found later, is the slice's wiring across C1 (section Step error traced to the slice's wiring).
``supply_current`` is met at tt.
These runs were made before the re-routing of the slice, C1's trim and the compensation of the
summing-node switches (sections below and Leakage into E1's summing node).


Wiring parasitics of the E1 slice
---------------------------------

E1's summing-side nets are summing, cin_top, ci4_top1 to ci4_top4 and top1 to top4. All but
summing are joined to the summing node in their own phase only and float otherwise. Any
capacitance from one of them to a net whose voltage differs between the moments that net is
joined and released (out, amp_out, bottom1 to bottom4, e4_out, cin_bottom, vin, the OTA's
internal nodes, or another section's floating plate) puts charge into E1's equation, in units
of C1 = 0.75 pF. Coupling to vss, vdd and vcm, which is decoupled, only loads the node. A parasitic in
parallel with one of C1, CIN, CD1_1 to CD1_4 and CI4_1 to CI4_4 changes its coefficient unless
every capacitor of the group carries the same fraction of its own value. The slice is held to
these limits on its extracted netlist:

- every coupling from a summing-side net to a moving net, other than its own capacitor's other
  plate, below 1.5 fF (0.2% of C1), and their sum on any one summing-side net below 3 fF
- the parasitic in parallel with each capacitor of the group below 0.2% of its value, or equal
  in fraction across the group to within 0.2%

The first routing broke both by far. The channel had one Metal3 track a net at the 0.45 um
minimum pitch, ordered by first use, so summing lay beside out for the length of the slice and
each top plate's track beside a bottom plate's. Each unit's two Metal4 wires also ran side by
side down the gap to the channel. Summing coupled 96 fF to out, 12.8% of C1, and the step runs
on that slice miss the 2% rows by 8.08% at tt (``step``, tt, extracted slice).

The slice is now routed by role:

- The summing node runs on a Metal3 bus under the device row. Each switch's summing contact
  drops to it, so no summing riser crosses the channel. The input pair's summing gates are
  strapped on Metal3 at the gate row and join the bus beside the pair, where one riser also
  takes summing up to the channel for C1.
- The channel holds the summing-side nets nearest the devices, on Metal4 tracks at 0.5 um
  pitch with a vss track between every two of them, over a vss Metal3 floor. The other nets
  follow on Metal3 tracks under a vss Metal4 roof. Device risers of the other nets pass under the
  floor on Metal2, and the capacitor drops pass over the roof on Metal5, so no moving wire
  crosses a summing-side track without a vss plane between them.
- Every capacitor unit is routed on Metal5 down its own gap: bottom plate, vss, top plate and
  vss, so each top-plate drop runs between two vss wires down to its track.
- A vss TopMetal1 strip lies between every two rows of the array, joined to the top plates of
  the dummy columns. Without it, the top plates of vertically neighbouring units of different
  capacitors coupled about 1 fF across the 3.1 um between them. The rows now stand 3.4 um apart
  instead of 1.5 um so that the strip keeps TopMetal1's spacing. The units, their places and the
  dummy ring are unchanged.

Wide Metal3 and Metal4 need 0.6 um to any long line beside them, so the floor and roof keep that
distance to the nearest track. The pads in the holes of the floor and roof are enlarged to the
minimum metal area.

The coupling figures below are the sum of the extracted capacitors between each pair of nets
(``signoff run`` of the E1 slice configuration, extracted slice). Part of each coupling lies inside
the generated device cells and no routing can change it: the source and drain strips of each
single-finger switch, and the input pair's gate to its drain and tail contacts. That part was
taken by extracting each device cell alone with the same Magic deck and appears as "in cell".
Coupling to a switch's own gate signals is signal-independent, so it shifts the offset but not the
coefficients. It is listed as "gates" and left out of the wiring figure.

========  =====  ===============  ====  ==============  =======  =====  =====
net       first  first, largest   now   now, largest    in cell  gates  total
========  =====  ===============  ====  ==============  =======  =====  =====
summing   135.9  cin_top 14.7     2.68  xamp_tail 0.80  42.47    3.60   48.75
cin_top   75.8   out 45.4         0.16  summing 0.11    2.94     1.83   4.92
top1      56.8   ci4_top4 42.0    0.25  summing 0.08    2.19     1.94   4.38
top2      62.2   bottom1 39.8     0.29  summing 0.14    6.70     1.94   8.93
top3      48.2   bottom2 36.1     0.42  summing 0.24    9.70     1.80   11.92
top4      37.0   bottom3 26.5     0.38  summing 0.31    11.96    1.70   14.04
ci4_top1  79.0   cin_bottom 50.6  0.16  summing 0.07    1.43     2.06   3.65
ci4_top2  70.8   ci4_top3 43.5    0.20  summing 0.09    1.43     2.12   3.75
ci4_top3  104.6  ci4_top4 45.8    0.21  summing 0.07    1.43     2.18   3.82
ci4_top4  116.8  ci4_top3 45.8    0.21  summing 0.07    1.43     2.24   3.88
========  =====  ===============  ====  ==============  =======  =====  =====

All figures are in fF. "first" and "now" are the wiring sums of each net before and after this
change, each with its largest pair, and "total" is every coupling of the net to moving nets now.
The parasitic in parallel with each capacitor, between its two plate nets and beside the
cap_cmim device, is as follows (same runs):

=========  ==========  =================  =================
capacitor  value       first              now
=========  ==========  =================  =================
C1         750 fF      96.2 fF, 12.83%    11.14 fF, 1.48%
CIN        750 fF      60.0 fF, 8.00%     1.89 fF, 0.25%
CD1_1      921 fF      106.6 fF, 11.58%   3.15 fF, 0.34%
CD1_2      3316 fF     163.0 fF, 4.91%    8.99 fF, 0.27%
CD1_3      5150 fF     245.5 fF, 4.77%    13.34 fF, 0.26%
CD1_4      6142 fF     268.4 fF, 4.37%    16.35 fF, 0.27%
CI4_1      1797 fF     98.6 fF, 5.49%     5.40 fF, 0.30%
CI4_2      1797 fF     103.3 fF, 5.75%    5.45 fF, 0.30%
CI4_3      1797 fF     84.5 fF, 4.70%     5.33 fF, 0.30%
CI4_4      1797 fF     57.4 fF, 3.20%     5.36 fF, 0.30%
=========  ==========  =================  =================

Most of what remains is the unit's own fringe from its top plate to the margin of its bottom
plate, 2.20 fF a full unit (0.29%) and 1.03 fF for the 10.62 um unit of CD1_1, found by
extracting one unit alone. Every capacitor but C1 now lies between 0.25% and 0.34%, within 0.2%
of the others. C1 misses, because the reset switch (tgate_reset) lies across it and its own
source and drain strips add 8.95 fF (1.19% of C1). Without them C1 would carry 0.29%. The wiring
targets hold on every net. The couplings inside the switch cells do not: summing to top4 is
11.96 fF inside the cells of tgate_sum, and summing to top3, top2, cin_top and top1 is 9.70,
6.70, 2.94 and 2.19 fF. Both need narrower or split drain and source strips in the switch cells.

The routing lowered the total capacitance of summing from 417 fF to 206 fF and raised the slice's
wiring capacitance from 4.83 pF to 6.71 pF, most of it from the vss planes to the nets under and
over them. ``e1_loop`` then reads its least margin in T with the reset closed at every corner,
67.54 deg at tt, 75.05 deg at ss_cold and 65.50 deg at ff_hot (``signoff run`` of the E1 slice
configuration, extracted slice), against 69.28, 75.95 and 67.63 deg before. The slice grows from
103,180 um2 to 119,361 um2, 536.43 um by 222.51 um (``e1_slice.area_um2``, same run). DRC, LVS and the
planted strap fault pass in the same run. The step, sections and noise benches have not been run
on this drawing.

Step error traced to the slice's wiring
---------------------------------------

The shape of the 8% miss pointed at a coefficient error, so a scratch bench ran the step bench's
deck with E1's, E2's and E4's outputs saved, and read every phase's end value for the first
frames after a 200 mV step (tt, reltol 1e-4). On the schematic slice, E1 held -199.9 mV after
phase T, the per-phase gains of E2 and E4 came within 1.5% of b_i and CD4_i (the rest is E2's
and E4's reset kick against the small differences of the first frames), and a least-squares fit
of section 1 and 2 returned b and c within 2% and 0.7%. On the first drawing of the slice, E1
held only 0.894 of the schematic value after T, while section 1 moved as if it had the full
input. That is C1 being 12% too large in every phase: the 96 fF of wiring from summing to out
(section Wiring parasitics of the E1 slice) lies across C1, so the input gain CIN / C1 and every
coefficient fell by the same factor, which speeds the response up and lowers its dc gain.

The whole 48-sample run of the same scratch bench on the schematic slice, with the step and
without it, gave:

=====================================  ==========
figure (tt, schematic slice)           value
=====================================  ==========
step error, 48 samples                 0.514%
step error with the zero-input run
subtracted                             0.111%
drift after reset, zero input          1.249 mV
step error, 100 mV step                1.209%
=====================================  ==========

So the filter's own coefficients and timing hold, and what the schematic leaves is the drift of
the summing-node charge after reset, an absolute error that a smaller step sees as a larger share.

After the re-routing, the reset switch's own drain and source strips still lie across C1
(8.95 fF, 1.19% of C1, while every other capacitor of E1's group carries 0.25% to 0.34%). A
1.19% excess on C1 alone moves the ideal step response by 1.66% of the step (mapping script,
every coefficient and the input gain scaled by 1 / 1.0119), most of the 2% limit. C1 is
therefore drawn 22.17 um square instead of 22.305 um (``cap_c1``). On the extracted slice C1 and
its parallel parasitic now total 752.25 fF against 752.06 fF for CIN (``signoff run`` of the E1
slice configuration, extracted, capacitance at the nominal cap_cmim density). A schematic run
lacks the strips, so it sees C1 1.2% low.

Step runs after the re-routing
------------------------------

The present design (slice re-routed by role, C1 drawn small, held-off NMOS beside every
summing-node switch) ran the step bench's deck through the scratch bench above, which only saves
E1's, E2's and E4's outputs besides vout, at each corner (extracted slice, reltol 1e-4, one run a
corner, four at once, about 65 minutes each). The error is worked as the step bench works it:

=========================  ==========  ==========  ==========
figure                     tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========
error, 200 mV step up      1.62%       1.09%       1.40%
error, 200 mV step down    -           0.86%       -
worst sample               44          45          36
=========================  ==========  ==========  ==========

Every corner meets the 2% rows, against 7.6% to 14.6% before. At tt the miss grows slowly to
-3.2 mV after the peak. E1's output after the input phase reads 198.4 mV for the 200 mV step
(0.8% low, against 0.05% low on the schematic slice), which accounts for about half of it, and
the drift of the summing-node charge after reset for the rest. The target of 1% at every corner
is not reached yet. The figures that CI's own ``step`` and ``step_negative`` runs print are the
ones that count.

The same drawing moved the offset estimate (``sections``, extracted slice, reltol 1e-4, scratch
runs before CI) from +0.64 mV to -1.90 mV at tt and from +1.61 mV to -2.41 mV at ff_hot. Its
residuals are -1.4 to -2.9 mV a section, as before, and the kicks at the end of each phase +1.0
to +3.3 mV, with P0 at -2.7 mV at tt. Which of the drawing's changes (the summing bus under the
device row, the vss planes beside the floating plates, C1's smaller size) sets the shift has not
been traced. The drift after reset with zero input was read only on the schematic slice at tt
(1.25 mV against the 1 mV target), and the zero-step run has not been repeated at every corner
on the present drawing.

Summing's couplings to the switches' gate signals changed with the re-routing. On the present
drawing summing couples 0.45 to 0.68 fF to the enable of each switch on it (sum_i, ci4_i,
cin_sum, c1_rst) and only 0.11 to 0.26 fF to its complement. On the slice before the re-routing
the two were within 0.1 fF of each other, except cin_sum's 0.44 fF against 0.16 fF. A scratch run
of ``sections`` at tt on a copy of the extracted netlist with each of those couplings scaled down
to its complement's (run as the slice's schematic) halved the residuals (-0.6 to -1.4 mV a
section) and the kicks (+0.2 to +1.6 mV), but moved the estimate only from -1.90 mV to -1.73 mV,
because the two change together. The same route with the netlist unchanged gave -1.898 mV, as
the extracted run. So the imbalance is not what shifted the estimate, and the cause of the shift
is still open.

CI on a clean clone (commit 7423737, 60.4 minutes) gave the step rows as the scratch runs did:
1.62% at tt, 1.09% at ss_cold, 1.40% at ff_hot, and 0.86% for the downward step at ss_cold. The
offset estimate read -1.90 mV at tt, -0.79 mV at ss_cold and -2.41 mV at ff_hot, and the eight
mismatch samples at tt -3.37 mV to -1.05 mV.

tgate_ci4 with a held-off NMOS on the summing side only
--------------------------------------------------------

On its plate side, tgate_ci4's held-off NMOS draws more than it cancels. The floating CI4 plates
can sit anywhere in vcm +-0.4 V, and there the held-off NMOS's junction and gate-edge current no
longer matches the off PMOS's. With a held-off NMOS on both sides, ``leakage`` reads 1.95 fC at
ff_hot and 0.26 fC at tt, and CI4 sets both figures.

Without the plate-side device, ``leakage`` read 0.10 fC at tt and 0.84 fC at ff_hot (schematic
cells, scratch runs). A clean-clone CI run of that change (commit 1644aaa) gave:

- step: 1.59% at tt, 1.09% at ss_cold and 1.03% at ff_hot
- step_negative: 0.86%
- offset estimate: -1.81 mV at tt, -0.78 mV at ss_cold and -1.63 mV at ff_hot

In the same run, ``e1_settle`` stopped at ss_cold. ngspice reported 'timestep too small' at the
initial time point, on node vcm, in the configuration of phase T. The change was first reverted.

The failure was the settle deck's operating point, not the circuit. Its log shows that dynamic
gmin stepping, true gmin stepping and source stepping all failed at ss_cold, and the transient
then started from a point that had not converged. The deck now powers up from zero as the step
bench does: the supply, vcm and the input ramp up over 5 us inside 16 ticks of reset (25 us,
against the 1.67 us that the bias takes to start at its slowest corner), and the transient runs
with uic. The change was then adopted again. ``e1_settle`` on the extracted slice reads 3.833 us
at ss_cold, 3.196 us at tt and 3.183 us at ff_hot, against 3.85, 3.17 and 3.18 us with the
operating point before (``signoff sim`` of ``e1_settle`` at each corner). ``leakage`` reads
0.100 fC at tt and 0.839 fC at ff_hot, and ``signoff run`` of ``e1_slice`` passes DRC and LVS
with the new cell.

A narrow CI4 switch for the floating plates
-------------------------------------------

Even without its plate-side held-off NMOS, ``tgate_ci4`` let a floating CI4 plate lose 0.839 fC a
frame at ff_hot against the 0.25 fC of ``memory_leakage``. Scratch operating points of one off
switch with its plate at vcm +-0.4 V showed that the loss is set by width alone. It did not change
with the length from 0.13 um to 0.5 um or with two fingers, so it is the gate-edge tunnelling of
the off devices (3.80 pA per um for the NMOS with the plate at vcm + 0.4 V and 4.99 pA per um for
the PMOS at vcm - 0.4 V, at ff_hot), not channel or junction leakage. The switch was therefore made
narrow, and long enough to keep its on-resistance at ss_cold, where a 0.3 um channel conducts
better than a 0.13 um one in this kit. Each point was run with ``leakage`` and ``injection``
(schematic cells), ``e1_loop`` and ``e1_settle`` (extracted slice); the marked ones in scratch
decks only.

=====================  ==========================  ===========================  ==============  =================
point                  M1 / M2 / M4, length        CI4 loss, ff_hot / tt /      on-resistance   least margin,
                                                   ss_cold                      at ss_cold      settling at ss_cold
=====================  ==========================  ===========================  ==============  =================
before                 2 / 2.5 / 3.14 um, 0.13 um  0.839 / 0.100 / 0.019 fC     27.5 kohm       72.91 deg, 3.83 us
1 um, scratch          1 / 1.25 / 1.57 um, 0.2 um  0.43 fC at ff_hot            20.7 kohm       -
0.5 um, scratch        0.5 / 0.625 / 0.79, 0.3 um  0.22 fC at ff_hot            28.5 kohm       -
0.44 um                0.44 / 0.58 / 0.64, 0.3 um  0.205 / 0.023 / 0.004 fC     32.6 kohm       74.21 deg, 3.95 us
chosen                 0.35 / 0.46 / 0.51, 0.3 um  0.162 / 0.018 / 0.003 fC     42.1 kohm       75.64 deg, 4.12 us
=====================  ==========================  ===========================  ==============  =================

At 0.3 um the opening charges cancel with the PMOS 1.31 times the NMOS (``injection``: -4.6 aF at
tt, -1.4 aF at ss_cold, +0.3 aF at ff_hot). The summing-side held-off NMOS was nulled again for the
new widths at 1.46 times the NMOS. A single device would halve the loss but either leaves 0.5 fC to
0.85 fC of opening charge (NMOS alone) or 206 kohm at ss_cold (PMOS alone). The least margin of
E1 rose at every corner, to 69.4 deg at ff_hot. At 0.35 um the kit's generator leaves the contact
Metal1 under its minimum area, so the layout script widens it along the row for any finger under
0.44 um.

The step that C1's reset leaves on E1's output
----------------------------------------------

A zero-input run of the step deck over 100 frames at tt (scratch copy, extracted slice of the
design before the narrow CI4 switch, reltol 1e-4, 98 minutes on one core) saved E1, E3, E4 and
the output in every tick. E1's level in unity gain (tick 2.9 of T) read -0.031 mV against vcm in
every frame, so E1's own offset is small. At the end of T, however, E1 stood 2.67 mV above vcm
in every frame. The opening of C1's reset switch at the end of tick 4 raised E1's output by
4.78 mV, of which the floating input plate took back 2.13 mV when it returned to vin in tick 6.
The remaining 2.67 mV, about 2.0 fC on C1, entered every frame like an input, and the output
drifted from -0.33 mV in frame 1 to -2.71 mV in frame 30 and settled near -1.77 mV, a drift of
2.38 mV after reset. That is most of the 1.62% step error at tt.

The reset switch was nulled between two ideal sources (section on the switches without dummies),
where a PMOS 1.25 times the NMOS cancels the opening charge. Between E1's output and its summing
node it does not. A short deck (scratch: reset, then phase T with the input at vcm, E1's output
read from tick 3.9 to tick 7.9) swept the PMOS width against the 12 um NMOS on the extracted
slice, with the extracted device's width edited:

==========  ===========  ===========  ===========
PMOS        tt           ss_cold      ff_hot
==========  ===========  ===========  ===========
12 um       +4.39 mV     +3.22 mV     +5.75 mV
15 um       +2.83 mV     +1.92 mV     +3.84 mV
18 um       +1.33 mV     +0.62 mV     +1.99 mV
21 um       -0.14 mV     -0.66 mV     +0.19 mV
==========  ===========  ===========  ===========

On the schematic slice the same sweep crosses zero about 4 um earlier, because the drawn slice
also couples the reset switch's gate lines to the summing node unequally (0.51 fF from c1_rst
against 0.22 fF from c1_rst_b). C1's reset is therefore its own cell, ``tgate_c1_reset``, with a
20 um PMOS, the widest finger that the device row takes, and a held-off NMOS of 27.2 um on the
summing side only, which nets the wider PMOS's leakage to zero at ff_hot. E1's output needs none.
With both sides at vcm the off switch puts +0.06 pA into the summing node at ff_hot, -0.96 pA at
tt and +0.10 pA at ss_cold (scratch operating point), against +0.07, -0.71 and +0.07 pA for
``tgate_reset``.
``tgate_reset`` stays as it was for E2 and E3. Drawn and extracted, the step reads +0.29 mV at tt,
-0.28 mV at ss_cold and +0.78 mV at ff_hot (same scratch deck), and E1's least margin is 70.2 deg
(``signoff run`` of ``e1_slice``).

The wider switch lays more strip across C1, so the capacitance between E1's summing node and its
output outside C1 rose from about 11.45 fF to 12.80 fF. C1 is now drawn 22.145 um square, which
the extraction writes as 22.15 um, so that C1 and that parasitic total 752.28 fF against 752.06 fF
for CIN at the nominal cap_cmim density.

The offset estimate against E1's unity-gain level
-------------------------------------------------

E3 takes its zero from E1's output while E1 is in unity gain in T and subtracts it from E1's
output in T4, so the output carries E1's level in T4 less its unity-gain level, not less vcm.
In the 100-frame run above, the output followed E1's T4 level less the unity-gain level with a
constant -0.51 mV (E3's and E5's own offset) from frame 5 to frame 100. ``sections`` now
subtracts the unity-gain level (read at tick 2.9 of T) instead of counting E1's offset once, so a
mismatch sample's E1 offset no longer enters the estimate. Its tests hold a quiet filter at zero,
a uniform 2 mV shift of E1 (its own offset) at zero, and a known residual and a known E4 error at
their expected figures with their signs.

The same run also shows how far the estimate goes. In frame 2 it read -1.90 mV at tt (CI run of
7423737), and the output settled at -1.26 mV less E3's and E5's offset by frame 100, still moving
by 0.02 mV a frame. The estimate from frame 2 is therefore good to about 0.6 mV, and it does not
give the drift, which also depends on where the output starts after reset.

With the narrow CI4 switch, ``tgate_c1_reset`` and the new reference, ``sections`` reads (frame 2,
extracted slice with C1 still drawn 22.17 um, ``signoff sim`` at each corner, in mV):

==================  =========  =========  =========
figure              tt         ss_cold    ff_hot
==================  =========  =========  =========
P0                  -0.085     +0.374     -0.460
unity-gain level    +0.031     +0.037     +0.022
sum of residuals    -8.621     -7.200     -10.351
sum of kicks        +7.742     +6.178     +8.525
dc offset estimate  +0.763     +1.360     +1.344
==================  =========  =========  =========

Each kick at the end of a section and the residual of the next nearly cancel, and what is left
misses 1 mV at ss_cold and ff_hot. The remaining charge was not traced further.

In eight fixed-seed mismatch samples at tt (``signoff sim`` of ``sections`` with ``--samples 8``,
seeds 1 to 8, the same tree, extracted slice) E1's unity-gain level spread from -1.40 mV to
+1.11 mV, and the estimate from +0.69 mV to +0.84 mV, so ``offset_mismatch`` is met. E1's own
offset now cancels as E3 takes its zero, and the mismatch of the switches and capacitors moves the
estimate by 0.15 mV at most.

Step runs with the C1 reset nulled
----------------------------------

A clean-clone CI run of commit 18063b5 (72.2 minutes, with two scratch step runs on the same
machine for most of it) gave, on the extracted slice at reltol 1e-4:

====================  ==========  ==========  ==========
figure                tt          ss_cold     ff_hot
====================  ==========  ==========  ==========
step error            0.68%       0.91%       1.11%
step_negative         -           1.72%       -
offset estimate       +0.76 mV    +1.36 mV    +1.34 mV
memory leakage        0.061 fC    0.007 fC    0.162 fC
E1 least margin       73.3 deg    76.1 deg    70.2 deg
E1 settling           3.19 us     4.13 us     3.18 us
====================  ==========  ==========  ==========

The upward step improved at every corner (from 1.62%, 1.09% and 1.40%). The downward step at
ss_cold rose from 0.86% to 1.72%, still inside its 2%, and was not traced in this run. The eight
mismatch samples read +0.69 mV to +0.85 mV, and E1's least margin over them 72.68 deg. A scratch
``step_drift`` run at tt on the same tree drifted 1.57 mV, rising from -0.04 mV to +1.57 mV at
sample 42, against its 1 mV target.

Leakage replicas on the summing nodes
-------------------------------------

The held-off NMOS beside each summing-node switch nulled the off leakage at ff_hot only. Its
gate-edge tunnelling falls faster with the supply than the currents it cancels. Per um of
width, with the node at vcm, single devices read as follows (scratch operating points, one device
at a time, in pA; a positive current enters the node):

==========================================  ========  ========  ========  ==============
device                                      tt        ss_cold   ff_hot    ff, 1.08 V,
                                                                          70 C
==========================================  ========  ========  ========  ==============
off NMOS, drain on the node                 -0.089    -0.0115   -0.756    -0.430
off PMOS, drain on the node, well on vdd    +0.248    +0.0428   +2.505    +1.949
the same PMOS with its well on vcm          +0.236    +0.0424   +1.399    +1.036
held-off NMOS, both diffusions on the node  -0.179    -0.0229   -1.512    -0.861
PMOS replica, both diffusions on vss        -0.496    -0.0855   -5.010    -3.899
NMOS replica, both diffusions on vdd        +0.177    +0.0228   +1.478    +0.832
==========================================  ========  ========  ========  ==============

From 1.32 V to 1.08 V at ff and 70 C the NMOS tunnelling falls to 57%, the PMOS gate current
(well on vcm) to 74% and the PMOS well current to 83%. A well on vcm would therefore not restore
the null. With the held-off NMOS re-sized for it at ff_hot (0.657 times the switch NMOS), the
same figures leave +0.30 pA per um of switch NMOS at 1.08 V, about 17 pA on E1's 58.4 um. It
would also forward-bias the far-side diffusion whenever the far side rises above vcm, which
CI4's floating plates (vcm +-0.4 V), E1's output across C1's reset switch and E4's output across
its reset switch (``tgate_small``) all do.

The off PMOS has its gate and well half a supply above its summing-side diffusion. A PMOS with
its gate and well on the summing node and both diffusions at 0 V sees the same three voltages,
shifted down by half a supply, so its gate-edge and junction currents are those of the switch
and leave the node. With half the switch's width, its two diffusions replicate the one
summing-side diffusion of the switch, and the table above reads exactly twice the off PMOS at
every corner. An NMOS with its gate on the node and both diffusions on vdd replicates the off
NMOS in the same way, shifted up, and pushes its current into the node. Its bulk stays on vss,
half a supply below its gate, where the switch has none, and its own gate-to-bulk current makes
it draw 2% to 3% less than the image (ff_hot and ff at 1.08 V), so it is 0.515 times the switch
NMOS instead of half. The two replicas hold the null at any supply and temperature as long as
vcm sits at mid-supply, as it does at every corner. They carry no channel current and switch no
charge, so the switch itself, its on-resistance, its opening charge and its driver are
unchanged.

Each PMOS replica has its own n-well on the summing node. The junction between that well and the
substrate, reverse biased by vcm, is not part of the MOS model and is not extracted, so its
current out of the summing node is missing from every figure above. It is of the same kind as
the NMOS drain junction that the replicas leave uncancelled, and its size has not been estimated;
it stands as an open item.

Each summing-node cell (``tgate_sum``, ``tgate_sum1`` to ``tgate_sum3``, ``tgate_small`` and
``tgate_c1_reset``) now holds the two replicas in place of its summing-side held-off NMOS. The
held-off NMOS on the plate side of ``tgate_sum``, ``tgate_sum1`` to ``tgate_sum3`` and
``tgate_small`` stays as it was, because it serves the memory plates. A replica of one
``tgate_ci4`` would be 0.23 um wide, narrower than the device row can draw, so ``ci4_replica``
holds one pair for the four CI4 switches, and ``tgate_ci4`` loses its held-off NMOS.

===============  ===========  ===========  =============  =============
cell             switch NMOS  switch PMOS  NMOS replica   PMOS replica
===============  ===========  ===========  =============  =============
tgate_sum1       3 um         3.75 um      1.55 um        1.88 um
tgate_sum2       9 um         11.25 um     4.64 um        5.63 um
tgate_sum3       13 um        16.25 um     6.70 um        8.13 um
tgate_sum        16 um        20 um        8.24 um        10 um
tgate_small      4 um         5 um         2.06 um        2.5 um
tgate_c1_reset   12 um        20 um        6.18 um        10 um
ci4_replica      4 x 0.35 um  4 x 0.46 um  0.72 um        0.92 um
===============  ===========  ===========  =============  =============

Every replica is a single finger at the switch's length. ``tgate_sum`` and ``tgate_small`` also
serve E2's, E3's and E4's summing nodes in the core, so those nodes get the same null.
``tgate_reset`` (E2's and E3's feedback reset) keeps its held-off NMOS on both sides.

The PMOS replicas sink into their own net, ``vss_replica``, a port of each cell and of the E1
slice, which joins vss in the biquad. On vss the first drawing passed DRC and LVS, but the
extraction gave one replica's source the area of every p-type diffusion on vss, the substrate
taps of the whole slice included (222 um2 and 2.43 mm of edge), as a junction into its well on
the summing node. On its own net the lumped source holds the replicas' own diffusions and about
10 um2 and 78 um of edge more, and in a scratch operating point the replicas with the lumped
areas draw within 0.02 pA of the same replicas with their drawn areas, because the well current of
this junction is almost all at the gate edge. The NMOS replicas' diffusions stay on vdd, where
the same lumping puts vdd's n-well taps on one of them as a junction to the substrate, outside
any summing node. In the core the cells' ``vss_replica`` is wired to vss.

The first drawing also failed DRC (``NW.b1``, 1.8 um of p-well between n-wells of different
nets) where a PMOS replica, whose well is on the summing node, stood 1.5 um from a switch PMOS
with its well on vdd, in ``tgate_c1_reset`` and in ``ci4_replica``. Every cell now lists its NMOS
replica before its PMOS replica, so an NMOS module stands between the two wells.

The ``summing_leakage`` bench holds every off switch of E1's summing node (with ``ci4_replica``
after the change) between the node at vcm and far sides at vcm or vcm +-0.1 V, and reads the
current into the node from an operating point (schematic cells, one run a corner, in pA):

=====================  ========  ========  ========  ========  ========  ========
corner                 far side at vcm     vcm + 0.1 V         vcm - 0.1 V
---------------------  ------------------  ------------------  ------------------
                       before    after     before    after     before    after
=====================  ========  ========  ========  ========  ========  ========
tt                     -3.75     +0.15     -3.74     +0.15     -3.75     +0.15
ss_cold                +0.38     +0.02     +0.38     +0.02     +0.38     +0.02
ff_hot                 +0.19     +0.59     +0.20     +0.60     +0.18     +0.58
ff, 1.08 V, 70 C       +41.02    +0.10     +41.21    +0.28     +40.82    -0.11
=====================  ========  ========  ========  ========  ========  ========

With the far sides at vcm the cells read, at ff_hot and at ff with 1.08 V (before, then after):
``tgate_sum1`` -0.07 and +0.09, +1.91 and +0.04; ``tgate_sum2`` +0.02 and +0.12, +5.90 and
+0.03; ``tgate_sum3`` +0.10 and +0.14, +8.59 and +0.03; ``tgate_sum`` +0.15 and +0.17, +10.59
and +0.04; ``tgate_small`` -0.06 and +0.11, +2.58 and +0.06; the four ``tgate_ci4`` -0.01 and,
with ``ci4_replica``, -0.18, +0.89 and -0.14; ``tgate_c1_reset`` +0.06 and +0.15, +10.55 and
+0.04. E1's own gate current (-9.08 pA at ff_hot, section Leakage into E1's summing node) is not
part of this bench.

The null relies on vcm at mid-supply. At ff_hot with vcm 10 mV low (0.65 V) the switches put
+12.4 pA into the node, and with vcm 10 mV high (0.67 V) -20.6 pA, against +12.7 pA and -12.6 pA
for the held-off NMOS (same bench, scratch runs with ``--at vcm``). The replicas are therefore no
more sensitive to vcm than the cells they replace, and vcm's divider sets how well either holds.

The offset estimate moved at every corner (``sections``, extracted E1 slice, reltol 1e-4, frame 2,
in mV). The figures before are those of the CI run of 18063b5, whose circuit is the one changed
here, except ff at 1.08 V, which was run on this tree before the change (``signoff sim`` with
``--at vdd=1.08 --at vcm=0.54``):

==================  ========  ========
corner              before    after
==================  ========  ========
tt                  +0.763    +0.132
ss_cold             +1.360    +0.601
ff_hot              +1.344    -1.178
ff, 1.08 V, 70 C    +5.208    +0.751
==================  ========  ========

At ff with 1.08 V the estimate fell by 4.46 mV with the 41 pA that the replicas took off the node.
At the other corners the leakage changed by less than 4 pA, yet the estimate fell by 0.63 mV at
tt, 0.76 mV at ss_cold and 2.52 mV at ff_hot, and at ff_hot it now misses 1 mV on the other side.
There the residuals of E1's charge equation read -1.73, -1.46, -1.84 and -1.74 mV and the kicks
+1.05, +1.75, +1.90 and +2.47 mV, and section 1's output moves by about -1.1 mV a frame over the
first three frames. By the kit's overlap capacitance (0.64 fF per um of width at each edge) the
change also takes about 128 fF of held-off NMOS overlap off E1's summing node and adds about
88 fF of replica overlap, and it changes E2's, E3's and E4's summing nodes in the same way. Which of these moves the estimate has not been traced.

E1's loop and settling keep their margins (extracted E1 slice, ``signoff sim`` of ``e1_loop`` and
``e1_settle``; before from the CI run of 18063b5):

=============================  ========  ========  ========  ========
figure                         ss_cold   ss_cold   ff_hot    ff_hot
                               before    after     before    after
=============================  ========  ========  ========  ========
least phase margin, deg        76.1      76.53     70.2      70.38
settling, worst phase, us      4.13      4.081     3.18      3.176
=============================  ========  ========  ========  ========

``signoff run`` of the E1 slice configuration passes DRC, LVS and its loop row with the
replicas (least margin 70.38 deg, area 122,171 um2 against 121,890 um2). The switches themselves
are unchanged, so their opening charge is too. The charge into each side after the change reads
(``injection``, one run a corner, in aF, side a and side b):

===============  ================  ================  ================
switch           tt                ss_cold           ff_hot
===============  ================  ================  ================
tgate_sum1       +25.3, +25.4      -3.9, -3.9        +56.2, +56.2
tgate_sum2       -5.0, -4.7        -37.4, -37.4      +70.8, +70.8
tgate_sum3       -107.3, -106.8    -84.8, -84.8      -10.4, -10.4
tgate_sum        -354.2, -353.6    -121.4, -121.5    -304.0, -304.0
tgate_reset      -56.4, -56.4      -72.1, -72.1      +39.3, +39.3
tgate_small      +24.4, +24.6      -7.4, -7.4        +66.7, +66.7
tgate_ci4        -4.6, -4.6        -1.4, -1.4        +0.3, -0.2
===============  ================  ================  ================

``leakage`` at ff_hot still reads 0.162 fC, set by CI4 as before, with every other group
unchanged (schematic cells). The step, step_negative and step_drift benches, ``sections`` in
mismatch samples and the crossings were not run on this change, and ``tgate_c1_reset``'s
opening-charge null on the drawn slice was not repeated, although its devices are unchanged.

Time points of the step bench
-----------------------------

The figures below come from short runs of ``step`` with ``--samples 3`` (7.11 frames from the
start: two of reset, two before the step and three after it), made with ``signoff sim`` at each
corner on the extracted E1 slice, from a scratch copy of the configuration that differs in that
option only. The deck's control block ends with ``rusage all``, so every step log now gives the
analysis time, the accepted and rejected time points and the Newton iterations.

At tt with the former 2 ns clock edges the run took 414 s of analysis, of which 368 s went into
loading the devices, 22 s into factoring and 8 s into solving. It accepted 25,634 time points,
rejected 6,581 and took 95,657 Newton iterations. A tick without a control change costs about 52
points, half after the rising and half after the falling clock edge. At every pulse corner ngspice
cuts its step to a tenth of the last one and then at most doubles it, so each corner costs about
ten points of regrowth. A tick in which the sequencer changes a control costs about 180 points,
about 120 of them in the 3 ns in which the phase drivers switch, in steps of 5 ps to 40 ps. About
twelve of the forty ticks of a frame change a control, and they take 60% of the points.

Each candidate was tried alone on the bench of c0fc0f2 (short run, tt, extracted slice):

=======================================  ========  ========  ==========  ========  ===============
change                                   accepted  rejected  iterations  analysis  largest change
=======================================  ========  ========  ==========  ========  ===============
none                                     25,634    6,581     95,657      414 s     -
clock edges 10 ns                        22,980    5,288     86,126      352 s     0.0098 mV
clock edges 20 ns                        23,149    5,858     88,356      408 s     0.0104 mV
clock edges 10 ns, high for 150 ns       23,910    5,876     89,902      461 s     0.0100 mV
largest step 1 us instead of 0.2 us      24,814    6,399     93,916      413 s     0.0083 mV
bridge edges 0.2 ns instead of 1 ns      25,423    6,152     92,587      404 s     0.369 mV
``chgtol`` 1e-13 instead of 1e-14        16,249    2,763     60,003      242 s     0.044 mV
=======================================  ========  ========  ==========  ========  ===============

The last column is the largest change of ``offset_mv`` or of a frame in ``samples.csv``. The bench
clock now has 10 ns edges through the same 100 Ohm, shifted so that they still cross mid-rail on
the half tick. The clock reaches only the sequencer's input bridge, which takes the crossing at the
first time point beyond it (up to 3.5 ns late with 10 ns edges), and this delays every control of
the tick alike. Longer edges, a short high time, which puts the falling edge into the regrowth
after the rising one, and a larger largest step saved less or nothing. ``itl4`` of 30 on top of the
10 ns edges gave the same time points, the same iterations and the same figures, so no point is
rejected for want of convergence and every rejection comes from the truncation error.

``chgtol`` of 1e-13 would save 42% of the analysis time, but it moved the samples by 0.044 mV.
The short steps while the drivers switch are what hold the charge figures, so ``chgtol`` stays at
its default.

The bridges' edges are not a matter of run time. With 0.2 ns edges the offset before the step
moved from -0.330 mV to +0.039 mV at tt and the samples by up to 0.045 mV, so the output depends
on the edge that reaches the phase drivers at the level of 0.4 mV. The bridges keep the XSPICE
default of 1 ns. In silicon the sequencer's flip-flops will drive the phase drivers with their own
edges, which this bench does not model, and the cause of the dependence was not traced.

Any change of the time grid moves these figures by about 0.01 mV. The deck writes the clock times
as expressions, which round differently from the literal times of the trial, and the two runs of
the same 10 ns edges differ by 0.014 mV in the second sample at tt. The 0.01 mV by which the
figures are compared is thus the resolution of this bench at reltol 1e-4.

Short runs of the bench with 2 ns and with 10 ns clock edges (extracted slice, ``signoff sim``,
three samples, seconds a frame from the least loaded run of each). The 10 ns figures at tt and
ss_cold are also those of reruns with ``itl4`` of 30, which were identical point for point:

=======================================  ==========  ==========  ==========
figure                                   tt          ss_cold     ff_hot
=======================================  ==========  ==========  ==========
accepted points, 2 ns edges              25,634      24,687      25,219
accepted points, 10 ns edges             22,944      22,836      23,788
rejected points, 2 ns edges              6,581       6,392       6,540
rejected points, 10 ns edges             5,268       5,413       5,879
iterations, 2 ns edges                   95,657      92,857      94,702
iterations, 10 ns edges                  85,951      86,037      89,339
s a frame, 2 ns edges                    58.2        56.4        58.6
s a frame, 10 ns edges                   54.1        51.9        60.2
offset_mv, 2 ns edges                    -0.3302     -0.0527     -1.7300
offset_mv, 10 ns edges                   -0.3204     -0.0515     -1.7312
largest change of a sample               0.0079 mV   0.0007 mV   0.0085 mV
=======================================  ==========  ==========  ==========

The analysis time of one and the same run varied by up to 26% with the load of the shared machine
(at tt, 385 s and 486 s for the identical 85,951 iterations of the 10 ns edges, and 414 s and
497 s for the 95,657 of the 2 ns edges), so the iterations measure the change: 10.1% fewer at tt, 7.3% at
ss_cold and 5.7% at ff_hot. Run side by side at tt, the two took 69.9 s and 65.1 s a frame. The
52-frame run therefore still needs about 47 to 56 minutes a corner, and eight whole-filter runs do
not fit 120 minutes with two at once. The time of the step runs stays an open item, and the
remaining cost is the drivers' switching, which holds the charge figures at reltol 1e-4. No
48-sample run was made with the new edges.

Drift and proportional error of the step pair
---------------------------------------------

The upward step passed partly because its error and the drift after reset cancel. The ``step``
bench now runs a 200 mV step upwards and one downwards side by side, two ngspice runs in their
own folders, and splits their errors sample by sample. Half their sum is the part that does not
depend on the step, the drift after reset, and half their difference less the ideal response is
the part that turns with it, in units of the step. ``drift_after_reset`` holds the first at every
corner. The low-supply row at ff_hot reads the zero-input run (``step_zero``) itself, which costs
one run where the pair would take two.

The split was checked against a zero-input run of the same tree at tt (``signoff sim`` of
``step`` and ``step_zero``, extracted slice, the circuit before the leakage replicas):

=========================================  ===========
figure (tt)                                value
=========================================  ===========
upward step error                          0.676% (1.35 mV, sample 27)
downward step error                        1.736% (3.47 mV, sample 44)
drift from the split, worst sample         1.400 mV
drift with zero input, worst sample        1.571 mV (sample 42)
split less zero input, worst sample        -0.170 mV (sample 41)
proportional part, worst sample            -1.048% (sample 45)
=========================================  ===========

The split reads the drift 0.17 mV low near its peak, inside the 0.2 mV within which it may stand in
for the zero-input run. The agreement was run at tt only, so the zero-input run at ss_cold and
ff_hot stays to be made (``make step-zero``).

A least-squares fit of the proportional part to the ideal response and to its sensitivities to a
common scale of every b_i and of c leaves 0.007% of the step unexplained. It reads a gain of
-0.70%, b scaled by -0.87% and c by -0.91%, which is the signature of C1 acting about 0.9%
larger than CIN, CD1_i and the CI4 path. E1's own level at the end of T4 in the same runs gives
the same fit (-0.68%, -0.87%, -0.91%), and the output chain after E1 (E3, the hold and E5)
passes E1's level with a gain of 0.99985, so the error is made inside E1's phase charge. On the
schematic slice an earlier 48-sample pair of runs left only 0.11% once the zero-input run was
subtracted (section Step error traced to the slice's wiring), so it comes with the drawn slice.
The extracted capacitors do not show it: C1 with the reset switch's strips and the wiring across
it totals 752.28 fF against 752.06 fF for CIN, and every drawn unit extracts 0.02% over its drawn
area. The largest couplings of the summing node in the extracted netlist go to the floating top
plates of CD1_4, CD1_3, CD1_2 and CD1_1 (12.7, 10.3, 7.2 and 2.4 fF), which carry no charge while
their plate floats, and to E1's compensation node (2.0 fF, about 0.26% across C1). The cause of
the remaining 0.6% is not found, so the proportional part stays above the 0.5% aimed at and is
listed as an open item with its figure.

With the leakage replicas in place, the clean-clone CI run of 2be361b (extracted slice) gave:

===================================  ==========  ==========  ==========
figure                               tt          ss_cold     ff_hot
===================================  ==========  ==========  ==========
upward step error                    0.703%      0.558%      0.560%
downward step error                  1.386%      1.316%      2.551%
drift from the split, worst sample   0.715 mV    1.097 mV    2.253 mV
proportional part, worst sample      1.038%      0.857%      1.451%
===================================  ==========  ==========  ==========

The zero-input run at ff_hot with 1.08 V drifted 1.776 mV, although the leakage into E1's summing
node is nulled there to +0.10 pA (``summing_leakage``). The replicas brought the drift at tt from
1.40 mV to 0.72 mV, but at ss_cold and ff_hot, and at the low supply, the drift is made by charge
that the leakage null does not touch, most likely the opening charge of the summing-node switches
and the plates' own leakage (``memory_leakage`` misses at ff_hot). At ff_hot the downward step
misses 2% because its drift and its proportional part add.

Floating plates judged over their range
---------------------------------------

The ``leakage`` bench is now a command bench. It first runs the whole filter for three frames
after reset, with the 200 mV step of the step bench arriving in the second, and saves only the
summing-side plates and the nodes on the far side of their switches (extracted E1 slice, every
other block from its schematic). For each plate it reads the lowest and highest level while the
plate's switch is open, from 0.1 us after the opening edge to the next closing one, and the level
of the switch's far side at those two instants. Each off switch cell is then held at both ends in
an operating point, and the larger current over one frame of 62.5 us is the plate's charge. The
CI4 plates and the hold node follow the signal, which three frames after reset do not reach, so
they are also held at vcm +-0.4 V, as before. Each plate's range, currents and charge are
printed in the run's log, and ``q_lost_fc`` is the worst plate. A run takes about 4.5 minutes of
wall time a corner (4 min 27 s at tt, 4 min 47 s at ff_hot, with one other simulation beside it).

The old deck held every memory plate at vcm with its far side at vcm, where the plate-side
held-off NMOS cancels, and read 0.007 fC to 0.16 fC. On the same design the new bench reads
0.237 fC at tt and 2.320 fC at ff_hot, and CD2 sets both figures. The schematic plates of CD2,
CD4 and C3a were thrown 120 mV to 180 mV below vcm when their bus switch opened, and then rose
by about 3.5 mV a tick at ff_hot while they floated.

The low start of the float comes from the order of the bus switch's gates. ``plate_driver`` drove ``bus`` from ``bus_b``
through a second inverter, so the NMOS opened about 0.3 ns after the PMOS and its channel and
overlap charge landed on the floating pair alone. The PMOS to NMOS ratio cannot null this on its
own. Scratch decks (one CD2 plate with ``tgate_sum``, its bus switch opened by a plate driver that
also carries two more bus and summing switches, the bus side held at vcm and at vcm +-0.2 V, plate
read 0.3 us to 0.4 us after opening) gave, in mV from vcm:

===========================  ============================  =========================
driver, NMOS / PMOS          tt, bus at -0.2 / 0 / +0.2 V  ff_hot, -0.2 / 0 / +0.2 V
===========================  ============================  =========================
bus after bus_b, 240 / 360   -178 / -183 / +14             -185 / -199 / -139
bus after bus_b, 240 / 840   -55 / -16 / +240              -52 / -23 / +107
bus beside bus_b, 240 / 240  -39 / -40 / +21               -36 / -25 / +53
bus beside bus_b, 280 / 300  -21 / -17 / +47               -18 / 0 / +80
bus beside bus_b, 240 / 360  +72 / +91 / +150              +84 / +120 / +186
===========================  ============================  =========================

Adding the drawn slice's plate capacitance to ground (175 fF on the summing plate and 89 fF on the
bus plate, as extracted for CD1_1) roughly halves every figure without moving the null. As a
trial, ``bus`` was driven from ``d2`` by a ``sg13g2_buf_8`` beside the ``sg13g2_inv_8`` that
drives ``bus_b``, so that the two gates switch within 0.1 ns of each other, with ``tgate_bus`` at
280 um of NMOS and 300 um of PMOS, the same total width. The slice was redrawn and signed off
(DRC, LVS and its margin row), and E1 kept its margin and settling (76.21 deg and 4.133 us at
ss_cold, 70.36 deg and 3.176 us at ff_hot, extracted slice).

The ranges and charges read as follows before the trial and with it (``leakage``, circuit before
the leakage replicas, largest of each group; ranges in mV from vcm, charge in fC):

=====  ===================  ===================  ===================  ===================
group  tt before            tt after             ff_hot before        ff_hot after
=====  ===================  ===================  ===================  ===================
CD1    -81 to +27, 0.133    -79 to -18, 0.077    -59 to +50, 1.066    -58 to -7, 1.005
CD2    -127 to -79, 0.237   -30 to -16, 0.018    -130 to +17, 2.320   -27 to +48, 1.018
CD4    -121 to -91, 0.056   -32 to -18, 0.005    -122 to +21, 0.541   -27 to +58, 0.320
C3a    -165 to -137, 0.078  -80 to -69, 0.033    -183 to -36, 0.775   -75 to +15, 0.349
CI4    0.018                0.018                0.162                0.163
hold   0.013                0.013                0.160                0.160
=====  ===================  ===================  ===================  ===================

The trial met ``memory_leakage`` at tt and at ss_cold (0.026 fC) but missed it at ff_hot by a
factor of 4 (1.018 fC), and at ff_hot with 1.08 V it read 1.646 fC, set by the hold node and the
CI4 plates at the ends of the swing. At ff_hot the schematic CD2 and CD4 plates still rise by
about 75 mV while they float, because the bus switch's off PMOS pushes several hundred pA into
the bus plate. The drawn slice couples each CD1 bus plate to E1's output (about 17% of a step of
E1's output reaches it while it floats), so the CD1 plates follow the step's first frame down.
The trial also cost offset: ``sections`` at tt read +1.435 mV against +0.763 mV before it (both
on the circuit before the leakage replicas), and the eight mismatch samples +1.30 mV to +1.55 mV.
With ``bus`` from the faster buffer the bus switch closes 0.07 ns before the summing switch
instead of after it, which is a likely cause that was not traced. The trial was therefore not
kept, and the driver and ``tgate_bus`` stay as they were. The core's CD2, CD4 and C3a plates have
no plate capacitance to ground in the schematic, while the drawn slice has 90 fF to 400 fF a
plate, so the schematic overstates their kick; estimated loads for them are not added yet.

Leakage replicas on the feedback resets
---------------------------------------

``tgate_reset``, the feedback reset of E2 and E3, still had a held-off NMOS on each side, so E2's
and E3's summing nodes kept the null that fails at the low supply. Its summing side now carries
the same two replicas as ``tgate_sum`` (NMOS 6.18 um with both diffusions on vdd, PMOS 7.5 um with
both diffusions on ``vss_replica``), and the held-off NMOS on the output side is gone, because an
OTA output never floats. ``summing_leakage`` now also holds E2's node (four ``tgate_sum`` and the
reset) and E3's (``tgate_small`` of C3a and the reset), at vcm with every far side at vcm, in pA
into the node (``signoff sim`` of ``summing_leakage``, schematic cells):

============================  ==============  ==============  ==============  ==============
node, cells                   tt              ss_cold         ff_hot          ff, 1.08 V, 70 C
============================  ==============  ==============  ==============  ==============
E2, held-off NMOS on reset    -0.548          +0.099          +0.753          +8.046
E2, replicas on reset         +0.200          +0.031          +0.836          +0.188
E3, held-off NMOS on reset    -0.697          +0.076          +0.177          +7.962
E3, replicas on reset         +0.051          +0.007          +0.259          +0.102
============================  ==============  ==============  ==============  ==============

At the low supply each node took about 8 pA, 0.5 fC a frame on its 0.75 pF feedback capacitor.
Four new rows hold E2's and E3's nodes within 1 pA at every corner and at ff_hot with 1.08 V.

kT/C of the switch openings
---------------------------

At the end of each phase Ti the summing-side switches of CD1_i, CI4_i, CD2_i and CD4_i open, after
the hold and before the bus-side switches. A switch that opens between a plate of capacitance Cp
and a node of capacitance Cn, both to ac ground, leaves a charge q of variance kT Cp Cn / (Cp + Cn)
on the plate and -q on the node. The ``noise`` bench takes every opening of Ti this way, with the
capacitances of its capacitor deck at the corner, and carries both charges through the frame
recursion of the noise model with their correlation.

=========  ====================  ===================================  ======================================
opening    node it opens         charge on the plate                  charge left on the node
           against (Cn)
=========  ====================  ===================================  ======================================
CD1_i      C1                    returns in the next frame            stays on C1 into the next phase
CI4_i      C1 and CD1_i          auto-zeroed again in T               shared by C1 and CD1_i
CD2_i      C2                    returns in the next frame            cleared by E2's reset
CD4_i      C4                    returns in the next frame            cleared by E4's reset
=========  ====================  ===================================  ======================================

In E1's equation of Ti (section Noise estimate), with the summing node at ground, CD1_i's plate
holds -CD1 d1 and C1 holds -C1 v. A charge q on CD1_i's plate is therefore an error of -q / CD1 in
d1, and the -q on the node an error of +q / C1 in C1's state. The two partly cancel in band. CD1_i's
switch (1.8 kOhm for tgate_sum1 at tt) is far faster than CI4_i's narrow switch, so it sees C1 alone,
and it keeps C1 and CD1_i together while the slow switch's charge is frozen. The charge that CI4_i
leaves on the node is therefore shared in proportion to capacitance, an error of q / (C1 + CD1_i) in
both d1 and C1's state. Taking both openings as one event, with the charges of the three plates in
joint equilibrium, gives the same variances and covariance. C1's share at the end of T4 never
reaches the output, because the hold opens first and C1 is reset in T.

The other kT/C terms are unchanged. The four CI4_i open at the auto-zero of T against E1's output
through C1's reset, which E1 holds in unity gain, so each keeps kT CI4. The resets of E2 and E4 and
the input branch keep their earlier terms.

The terms that changed, against the bench before the change (``noise``, schematic, uV rms in band;
the earlier figures are from the same bench at 6dd8f73):

==========================  ========  ========  ========  ========  ========  ========
term                        tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
                            before    after     before    after     before    after
==========================  ========  ========  ========  ========  ========  ========
CD1                         67.67     19.49     61.57     17.73     76.24     21.96
CI4 at the end of Ti        none      36.35     none      33.07     none      40.96
CD2                         37.83     23.29     34.42     21.19     42.62     26.24
CD4                         70.57     32.83     64.20     29.87     79.52     36.99
kT/C, all capacitors        151.22    123.28    137.58    112.16    170.39    138.91
OTAs, all                   186.16    186.16    151.50    151.50    217.52    217.52
total                       239.84    223.28    204.64    188.50    276.31    258.09
==========================  ========  ========  ========  ========  ========  ========

The estimate now meets 200 uV at ss_cold and still misses it at tt and ff_hot. At ff_hot, kT/C
leaves room for 0.44 of the OTAs' present noise power, against 0.23 before.

CD1, CD2 and CD4 agree with an earlier desk calculation that used the bench's own gains (19, 23 and
33 uV at tt). That calculation gave 26 uV for CI4 at the end of Ti, against 36.35 uV here, because it
took the opening against C1 alone and left all of the node's charge on C1, also after T4. Here the
node holds CD1_i as well, which raises the frozen charge, and CD1_i takes most of it into the memory,
which reaches the output 1.69 times in section 4 against 0.25 times for C1.

A seeded transient checks one opening (``ktc_opening`` in the records configuration, tt, schematic
cells). tgate_sum1 opens CD1_1 (cd1_array) against C1 (cap_c1) 300 times. The switch's thermal
noise is a trrandom source in series, seed 1, sized from the .noise density of the closed switch
and held for a twentieth of the loop's time constant. The gate edges take a tenth of it, so each
opening freezes the closed switch's noise. Ideal switches, which make no noise in a transient,
clear both plates before every closing, so the openings are independent. The kit's MOS models make
no noise in a transient, so the series source stands in for the switch's own.

==================================================  ==========
figure (``ktc_opening``, tt)                        value
==================================================  ==========
CD1_1, C1                                           0.9208 pF, 0.7391 pF
switch resistance from .noise, from a dc current    2406.6 Ohm, 1802.4 Ohm
loop time constant                                  0.987 ns
openings                                            300
frozen plate difference, transient                  51.6 uV rms
the bench's term for that opening                   44.77 uV rms
ratio                                               1.153
ratio with the switch's excess noise removed        0.997
==================================================  ==========

The check first read 1.153. The kit's .noise of the closed switch is 1.335 times 4kT over its dc
resistance, and the source carries that excess. With it removed, the transient agrees with the
series formula within 0.3%, against a statistical spread of about 4% for 300 openings.
``ktc_opening_agreement`` holds the plain ratio between 0.8 and 1.2. The first sizing deck gave its
noise input source no ac value, and .noise stopped with "ac input not found".

The formula is also checked against the switches' own .noise in scratch runs of the bench's decks of
T1 to T4 (tt, schematic, the sweep taken to 100 GHz, the switch devices grouped). CD1 reads 24.93 uV there against 19.49 uV,
and CI4 at the end of Ti 39.81 uV against 36.35 uV. The .noise figure of CD1 carries the kit's
excess noise and the schematic's parasitics on the summing node (E1's input gates, the switches and
their leakage replicas), which the bench's capacitor deck does not measure. CI4's switch is slow
enough that E1 partly follows its noise. With these two figures in place of the formula, kT/C at tt
would be 125 uV and the total 224 uV. The bench does not take the extracted slice's parasitics,
the ``ktc_opening`` check ran at tt only, and the step and offset benches were not run, since no
circuit changed.

What memory_leakage would need at ff_hot
----------------------------------------

``memory_leakage`` misses at ff_hot because the CD2 plates float from about 125 mV below vcm,
where ``tgate_sum`` lets about 36 pA into the plate (``leakage``, clean-clone CI run of 2be361b).
The limit of 0.25 fC a frame is 4 pA. Three ways were tried to bring the plates closer to it.

The first, a bus-switch driver that opens both gates together, is described in the section
Floating plates judged over their range. It kept the float within about 30 mV of vcm at tt, but
read 1.018 fC at ff_hot and cost 0.7 mV of offset estimate at tt, so it was not kept.

The second moves the null of the plate-side held-off NMOS into the middle of the CD2 float
instead of vcm. A scratch operating point at ff_hot held one ``tgate_sum`` with its summing side
at vcm and its plate at vcm - 130 mV to vcm + 50 mV, for held-off widths of 25.14 um (the present
cell) to 50 um. Current into the plate in pA:

===============  =========  =========  =========  =========  =========
held-off width   -130 mV    -80 mV     -55 mV     0 mV       +20 mV
===============  =========  =========  =========  =========  =========
25.14 um         +37.1      +24.0      +17.0      +0.2       -6.5
30 um            +33.2      +19.0      +11.3      -7.2       -14.5
35 um            +29.1      +13.8      +5.4       -14.7      -22.8
40 um            +25.0      +8.6       -0.4       -22.2      -31.0
45 um            +21.0      +3.4       -6.3       -29.8      -39.2
===============  =========  =========  =========  =========  =========

Over CD2's float at ff_hot (-130 mV to +17 mV) the best width, about 37 um, still leaves about
27 pA at both ends, 1.7 fC a frame. The slope, about 0.29 pA/mV for one ``tgate_sum``, is what a
null cannot remove: every current of an off switch rises as its plate moves away from the rails'
midpoint, whatever device cancels it at one level. The cell also serves CD1_4, whose float lies
above vcm (-19 mV to +51 mV), so the change would need a cell of its own. It was not made.

The third would stop the float's rise. At ff_hot the bus switch's off PMOS (360 um) pushes about
900 pA into the bus plate against about 180 pA drawn by its NMOS, and the floating pair rises by
about 3.5 mV a tick. A held-off NMOS that nulls this at vcm would be about 480 um wide on every
bus plate, and a PMOS replica about 140 um, each adding its own capacitance and slope. Even with
the rise stopped and the kick of the driver trial (about -30 mV), ``tgate_sum`` would leave about
9 pA, 0.56 fC a frame. This was estimated from the tables above and was not simulated.

To meet 0.25 fC, each plate would have to stay within about 14 mV of its null for the whole frame
at ff_hot, and the hold node and CI4 plates alone take 0.16 fC at the ends of their swing. The
summing switches cannot be narrowed to lower the slope, because their width sets the pole with
CD1_4 and CD2_4 (6.1 pF, 3 kOhm at ss_cold for a pole near 9 MHz) in E1's and E2's loops. What
would remain is an active guard on every memory, a series switch pair whose middle node follows
the plate through a buffer, which has not been designed. ``memory_leakage`` therefore stays open
at ff_hot with its figure.

The proportional part traced to the floating CD1 plates
-------------------------------------------------------

The part of the step error that turns with the step acts on the drawn slice as if C1 were about
0.9% larger (section Drift and proportional error of the step pair). The extracted slice holds a
capacitive path from E1's output back to its summing node that the schematic lacks. Each bus
switch's own strips couple its plate (``bottom1`` to ``bottom4``) to E1's output by 216 fF to
222 fF, so about 17% of E1's output reaches a CD1 pair while both its switches are open, and the
summing switches' strips couple each floating top plate to the summing node (``top4`` 12.63 fF,
``top3`` 10.25 fF, ``top2`` 7.12 fF, ``top1`` 2.36 fF; extracted netlist of the slice). In phase Ti
the three other pairs float, so E1's output feeds its summing node through about 0.17 times the sum
of their three couplings. That is 5.1 fF in T1, 4.3 fF in T2, 3.8 fF in T3 and 3.4 fF in T4, or
0.45% to 0.68% of C1. E1's compensation node adds 1.98 fF across it (0.26%). Together they make
0.7% to 0.9%, the size of the fitted scale.

A short step pair (six frames, tt, scratch decks of the extracted and of the schematic slice) was
too short to show it. Section 1's output in the first frame after the step differs by only 0.16%
between the two, and the proportional part reaches its worst only near sample 45. The residual of
E1's charge equation that ``sections`` computes does not separate it either, because it reads
E1's level at tick 2.9, before CD1_i and CI4_i have delivered their charge. The path above is
therefore an estimate from the extracted capacitances, and the trim below is its test.

C1 is therefore drawn 0.08 um smaller on each side (22.065 um), about 6.4 fF, the middle of the
range above, in the same way as the 12.8 fF of its reset switch's strips and wiring. The slice was
redrawn by the layout script and signs off on its own configuration (DRC, LVS and the margin row;
``signoff run`` of the slice). The path differs by 0.12% of C1 from phase to phase around the trim,
which a trim cannot remove; the couplings themselves are the switches' own strips and would only
fall with narrower switches.

The drift after reset with zero input
-------------------------------------

The zero-input run was made at each corner on the circuit of 6dd8f73 (``make step-zero`` and
``make drift-mismatch``, extracted slice), and compared with the half-sum of the step pair of the
same circuit (clean-clone CI run of 2be361b, whose circuit is the same):

=========  =====================  ==========================  ==========
corner     half-sum of the pair   zero input, worst sample    difference
=========  =====================  ==========================  ==========
tt         0.715 mV               0.874 mV (sample 42)        -0.159 mV
ss_cold    1.097 mV               0.821 mV (sample 41)        +0.276 mV
ff_hot     2.253 mV               1.785 mV (sample 41)        +0.468 mV
=========  =====================  ==========================  ==========

The half-sum also carries the part of the error that is even in the step, such as opening charge
and leakage that depend on the plates' levels, and it misses the zero-input drift by more than
0.2 mV at ss_cold and ff_hot. ``drift_after_reset`` therefore reads ``step_zero`` at every corner,
and CI runs one more whole-filter transient a corner. ``step`` still prints the half-sum as
``drift_mv``, which no row judges.

The zero-input output is not a steady offset that settles with the step response. At ff_hot it
swings to -1.35 mV at sample 21 and to +1.79 mV at sample 41, and at tt to -0.61 mV near sample 21
and +0.87 mV at sample 42. It is the filter's ringing from a state that the release of reset
leaves behind. Two runs outside the locked corners show how strongly it depends on the devices:

==================================================  ===========================  ==============
run (zero input, 48 samples, extracted slice)       worst sample                 circuit
==================================================  ===========================  ==============
ff, 1.32 V, 27 C                                    -4.185 mV (sample 22)        6dd8f73
ff, 1.08 V, 70 C, held-off NMOS on the resets       1.776 mV                     2be361b (CI)
ff, 1.08 V, 70 C, replicas on the resets            1.847 mV (sample 40)         791b9de
==================================================  ===========================  ==============

At ff and 27 C the off switches leak about ten times less than at 70 C, yet the output rings to
4.2 mV, so the drift at ff is made by charge that the switches leave when reset releases and the
phases start, and at 70 C the leakage happens to cancel part of it. The replicas on E2's and E3's
resets took about 8 pA off each of those nodes at 1.08 V, but the drift there did not fall
(1.776 mV to 1.847 mV), so that leakage was not its cause either. The reset release is traced in
the section The reset release traced section by section. ff at 27 C lies inside the specified
range, and no row holds it.

With the trim, the step pair reads (``signoff sim`` of ``step`` at df12939, extracted slice, the
circuit with the replicas on E2's and E3's resets; before it, the clean-clone CI run of 2be361b):

====================================  ============  ============  =============  ============
figure                                tt before     tt after      ff_hot before  ff_hot after
====================================  ============  ============  =============  ============
upward step error                     0.703%        0.329%        0.560%         0.693%
downward step error                   1.386%        0.534%        2.551%         1.755%
proportional part, worst sample       1.038%        0.248%        1.451%         0.667%
half-sum of the pair, worst sample    0.715 mV      0.711 mV      2.253 mV       2.269 mV
====================================  ============  ============  =============  ============

The proportional part falls by 0.79% at tt and at ff_hot alike, as a capacitive path would, and
the downward step now meets 2% at ff_hot. ff_hot keeps about 0.4% more than tt, which this path
does not explain. ss_cold was not run with the trim before the clean-clone CI run.

The zero-input run on fixed-seed mismatch samples at tt (``make drift-mismatch JOBS=4``, circuit
of 6dd8f73, extracted slice) reads as follows, with the output's offset before the step. The
eighth sample was stopped after about a third of its run to give the clean-clone CI run the cores,
so seven of the eight samples were run.

=========  ==========================  ===================
sample     drift, worst sample         offset before step
=========  ==========================  ===================
nominal    0.874 mV (sample 42)        -0.305 mV
1          0.846 mV (sample 43)        -0.678 mV
2          0.906 mV (sample 42)        -0.509 mV
3          0.832 mV (sample 43)        -0.896 mV
4          0.897 mV                    -1.936 mV
5          0.869 mV                    -0.766 mV
6          0.905 mV                    -0.191 mV
7          0.857 mV                    -0.940 mV
=========  ==========================  ===================

Mismatch moves the drift by less than 0.05 mV, because E1's offset is auto-zeroed through CI4
and the drift is made by charge that every sample shares. The offset before the step, which no
row limits, spreads from -0.19 mV to -1.94 mV.

E2's extra compensation at the sampling instant
-----------------------------------------------

CD4_i's summing-side switch opens at the end of Ti and freezes E2's output noise on the plate,
together with the part of E1's noise that E2 passes on. A Miller amplifier sampled after its loop
has settled keeps about kT (1 + n) / (beta Cc), so a larger compensation lowers that noise as long
as it is switched in after E2 has settled from its reset and the loop still settles before the
switch opens. E2's loop in T1 crosses over at 1.18 MHz (``amps``, tt), and at 0.66 MHz with the
compensation doubled, a time constant of 0.24 us against a tick of 1.5625 us.

The sequencer's control ``e2_comp`` is high in tick 7 of T1 to T4 and low in T, where E2's output
reaches no plate. Every other control keeps its timing.

=====================  =========  ===============================================================
port                   cell       description
=====================  =========  ===============================================================
``e2_comp_c``          biquad     control from the sequencer, bit 17, the most significant
comp, comp_b           ota_e2     connect Cc2 to c2
park, park_b           ota_e2     connect Cc2 to the replica level
=====================  =========  ===============================================================

Cc2 is 9 pF, equal to Cc, so E2's GBW halves (1.61 MHz against 3.10 MHz, ``amps``, tt). Its output
plate sits on E2's output, and its other plate (``shunt``) is switched either to c2, the source of
the output-side cascode M10, or to a replica of that level. Cc2 thus compensates indirectly, since
its current enters c2 and reaches o1 through M10. The replica is a half circuit of two units at the
density of M3, M9, M2 and M5, with its pair device on E2's own inp (vcm), so that its sink sees the
tail's Vds. Between last ticks Cc2 is parked on it and already holds out less c2 when it is
connected. The cascode holds c2 within 0.3 mV while E2's output moves by 0.3 V either way, and the
replica lies within 0.45 mV of c2 at tt, ss_cold and ff_hot and at ss and ff with the other supply
(scratch operating points of ota_e2 with its output set by a resistive inverter, inputs at vcm).
The replica draws 2.2 uA at tt (``amps``, E2 34.9 uA against 32.7 uA).

``comp_driver`` is made of kit cells like the other phase drivers: four delay steps, a NAND and a
NOR of the last two steps, and two inverters. The switch pair to c2 (4 um each, equal widths for
the gate edges' overlap charge) is on only while both steps are high, and the park pair (1 um) only
while both are low, so the two never overlap. Cc2 leaves c2 after the summing plates open, and the
park switch closes after that (``drivers``, tt, times after the control's edge):

========================================  =========
event (``drivers``, tt)                   time
========================================  =========
summing plates open                       0.69 ns
Cc2 leaves c2                             1.20 ns
park switch closes                        1.55 ns
park switch opens (rising edge)           1.14 ns
Cc2 connects to c2 (rising edge)          1.51 ns
bus plates open                           2.00 ns
========================================  =========

The ``noise`` bench now takes each instant's switch state from the sequencer's controls of the tick
that ends there, so the openings at the end of Ti are modelled with Cc2 connected. Before and after
(``noise``, schematic, uV rms in band; before is the same bench at db562a0):

==========================  ========  ========  ========  ========  ========  ========
term                        tt        tt        ss_cold   ss_cold   ff_hot    ff_hot
                            before    after     before    after     before    after
==========================  ========  ========  ========  ========  ========  ========
E1                          111.93    99.52     92.16     80.29     131.98    116.72
E2                          84.59     66.83     71.98     56.39     98.99     76.80
E3                          39.94     39.95     29.13     29.13     46.14     46.16
E4                          114.41    113.03    90.08     88.28     132.95    131.29
E5                          18.18     18.18     18.01     18.01     18.91     18.91
OTAs, all                   186.28    170.51    151.53    136.35    217.67    198.11
kT/C, all capacitors        123.28    123.28    112.16    112.16    138.91    138.91
total                       223.38    210.40    188.52    176.56    258.22    241.96
==========================  ========  ========  ========  ========  ========  ========

Every kT/C term is unchanged. The estimate falls by 13 uV at tt and 16 uV at ff_hot and still
misses 200 uV at both. On CD4_4 at the end of T4 (rms on the plate, same runs) E2's share falls from
86.14 to 69.05 uV at tt and E1's from 82.49 to 65.72 uV, while E4's stays at 51 uV. That is 0.64 of
the power, not the half that a doubled Cc would give to white noise alone. Which part of E2's noise
is not filtered (flicker noise of the pair and loads, or noise above the switch's own band) has not
been separated.

The other benches after the change (extracted E1 slice for ``e1_loop`` and ``e1_settle``,
schematic for ``amps``):

==================================  ========  ========  ========  =============================
figure                              tt        ss_cold   ff_hot    bench
==================================  ========  ========  ========  =============================
E2 margin in T1, Cc2 parked         82.22     81.82     81.91     ``amps``, deg
E2 margin in T1, Cc2 connected      91.20     90.97     90.30     ``amps``, deg
E2 GBW, Cc2 connected               1.61      1.17      2.16      ``amps``, MHz
least margin of every amplifier     77.01     81.77     69.32     ``amps``, deg, as before
E1 loop, least margin               73.52     76.54     70.39     ``e1_loop`` (T with the reset)
E1 loop in T1, tick 5               77.08     94.24     76.20     ``e1_loop``, deg
E1 loop in T1, tick 7               86.21     98.69     84.80     ``e1_loop``, deg
E1 settling, worst phase            3.187     4.146     3.180     ``e1_settle``, us (T4, T1, T4)
==================================  ========  ========  ========  =============================

``e1_loop`` now also reads tick 7 of T1 to T4, where Cc2 is connected, and its least margin is
unchanged (73.52 deg at tt before and after, ``e1_loop`` at db562a0). The settling figures compare
with 3.19 us at tt (clean-clone CI run of 2be361b), 4.081 us at ss_cold and 3.176 us at ff_hot
(section Leakage replicas on the summing nodes). In ``e1_settle`` the tick-7 state is held after the
phase, so a kick from connecting Cc2 would count against the settling time. With the final replica
E1's output moves by at most 0.22 mV during tick 7 (T1 at ff_hot, which includes the leakage drift
of that tick), 0.08 mV at tt and 0.07 mV at ss_cold.

The charge-equation figures of ``sections`` at tt (extracted E1 slice, frame 2, mV):

=========================  ========  ========
figure                     before    after
=========================  ========  ========
P0                         -0.169    -0.172
P1                         -0.648    -0.704
P2                         +0.320    +0.307
P3                         +0.309    +0.309
P4                         +0.207    +0.209
largest residual change    -         0.007
dc offset estimate         +0.128    +0.112
=========================  ========  ========

Connecting Cc2 therefore does not move E2's output at the sampling instant by anything the
residuals show. P1 moves by 0.056 mV.

Three design failures were met:

* Cc2 first went onto o1 as a plain Miller capacitor, parked on a replica of M6 at its density. The
  noise estimate fell to 208.58 uV at tt, but ``e1_settle`` failed at tt with 7.583 us in T1 and
  6.856 us in T2: connecting Cc2 pushed E1's output 1.2 mV off in T1, and it returned only 1.3 us
  later. o1 sat 4.4 mV above the replica with E2's output at vcm and moved 2 mV for every 100 mV of
  output, since E2's second stage has a gain of only about 50 (scratch operating points, tt). E2's
  output steps by about half of that difference, and E4, which integrates what CD4 passes to its
  summing node, turns the short step into a slow error of the global loop. Cc2 was moved onto c2,
  which the cascode holds nearly still.
* The first replica of c2 was a stack of two diodes on a sink of two tail units. It sat 7.0 mV below
  c2 at tt, because M5 runs at a lower Vds than its sink. A 15 um sink brought it to 0.73 mV at tt,
  but it spread from -1.1 to +1.9 mV over the corners, and ``e1_settle`` failed at ff_hot with
  6.755 us in T1 (a 0.52 mV kick). The half-circuit replica with its own pair device on inp gives
  its sink the tail's Vds and needs no trimming.
* In the first driver, Cc2 left c2 on the second delay step, 0.84 ns after the control's edge and
  only 0.15 ns after the summing plates opened, whose drivers carry many more gates. One more delay step puts it
  0.51 ns after them at tt (0.65 ns at ss_cold, 0.45 ns at ff_hot, ``drivers``).

The noise row still misses 200 uV at tt (210.40 uV) and ff_hot (241.96 uV). The step, step_zero
and leakage benches were not run. The new replica draws current in every tick, so the supply
current of the step bench will rise by about 2 uA at tt. ``signoff run`` of the E1 slice
configuration was not run, because no cell inside the slice changed, though its loop bench now
also takes ``comp_driver``. ``ota_open`` and ``startup`` were run at tt only after their decks took
E2's new ports (E2's DC gain 76.9 dB, GBW 3.10 MHz, bias start-up 1.67 us). No mismatch sample was
run, so the replica's offset against c2 in silicon, about that of a pair of its devices, is not
known.

Before the compensation was merged, the step pair was run at ff_hot, where the downward step has
the least margin, on the circuit with one clearing frame after reset (``signoff sim`` of ``step``,
extracted slice): the upward step read 0.786% and the downward 1.679% with the compensation
(93c8581), against 0.834% and 1.714% without it (f6b76d4), and the supply current 149.7 uA
against 146.5 uA.

The reset release traced section by section
-------------------------------------------

E1's output at the end of each phase holds P_0 to P_4 of that frame, so a zero-input run gives,
frame by frame, the residual of each section's recursion (1 + b D + c D^2) P_i = P_(i-1), taken
with every state before frame 0 at zero. From frame 2 on the residuals are constant to a few
microvolts, the charge that each section adds in every frame. In frames 0 and 1 they also carry
what reset leaves in the memories, and replaying the ideal recursion with either part alone
splits the drift of E1's level in T4 into the part that the release makes and the part that the
settled residuals and P_0 make. ``step_zero`` now prints both (``release_drift_mv``,
``settled_drift_mv``) and the settled residuals. On the zero-input runs of the clean-clone CI run
of 68dc8ee (extracted slice; ff at 27 C from 6dd8f73) it reads as follows, with the settled
residuals of sections 1 to 4 and the residuals of section 1 in frames 0 and 1 less its settled one:

================  ========  ============  ============  ==========================  =============================
run               drift     release part  settled part  settled residuals, mV       section 1, frames 0 and 1, mV
================  ========  ============  ============  ==========================  =============================
tt                0.871 mV  1.217 mV      0.896 mV      +0.64, +0.07, +0.30, -0.01  +13.2, -27.0
ss_cold           0.822 mV  0.698 mV      0.853 mV      +0.40, 0.00, +0.15, -0.15   +9.0, -16.5
ff_hot            1.823 mV  2.295 mV      1.465 mV      +1.30, +0.36, +0.58, -0.08  -13.1, -18.1
ff_hot, 1.08 V    1.855 mV  0.532 mV      2.066 mV      +0.92, +0.35, +0.66, +0.32  +2.4, -8.6
ff, 1.32 V, 27 C  4.187 mV  3.312 mV      0.885 mV      +1.00, -0.17, -0.15, -0.84  -13.6, -29.7
================  ========  ============  ============  ==========================  =============================

Sections 2 to 4 take residuals of about +8 mV and -8 mV in frames 0 and 1, which is a memory that
starts about 0.4 mV away from the level that its own phase end leaves (times c = 19.6), and which
nearly cancels over the two frames. Section 1's two residuals do not cancel, and with its Q of 3.6
it rings through the other sections. Reset released every array at one edge (tick 2 of T), with
E2 and E4 shorted, so each memory started with the charge of that edge instead of the charge of
its own phase end, which every later frame repeats. The two parts nearly cancel at tt and ss_cold
and add at ff_hot, and at ff and 27 C the release part alone is 3.3 mV.

The sequencer was first given one clearing frame after reset, a normal frame in which C1 stays
shorted from the release to tick 1 of the next T, so that E1 stays in unity gain, every P_i is
zero, and each memory is cleared at its own phase end by its own switches. Reset itself is
unchanged. One clearing frame made the drift worse at every corner (``signoff sim`` of ``step_zero``, extracted
slice, f6b76d4): 1.809 mV at tt, 1.168 mV at ss_cold, 1.998 mV at ff_hot, 2.375 mV at ff_hot with
1.08 V and 3.645 mV at ff and 27 C. The settled part did not move (0.899, 0.855, 1.471 and
2.070 mV), but in frame 1 every section took a residual of one sign (-26.7, -10.3, -7.3 and
-6.9 mV at tt). CD4_i keeps E2's first difference against CD2_i, and in the clearing frame
CD2_i still held the charge of the release, so CD4_i took that difference instead of zero. The
upward and downward steps at ff_hot read 0.834% and 1.714% with it.

The sequencer therefore runs two clearing frames. CD1_i and CD2_i are cleared at their phase ends
in the first, and in the second CD4_i takes E2's difference between two cleared levels. Frame 2
is the first that computes, which is also the frame in which the step bench's step enters, so
the bench's timing is unchanged and its output before the step is that of a cleared frame.

With two clearing frames (``signoff sim`` of ``step_zero``, extracted slice, 548d6cb, which is the
present circuit without E2's extra compensation):

================  =================  ==================  ===================  ============  ============
run               reset at one edge  one clearing frame  two clearing frames  release part  settled part
================  =================  ==================  ===================  ============  ============
tt                0.871 mV           1.809 mV            0.863 mV             0.221 mV      0.897 mV
ss_cold           0.822 mV           1.168 mV            0.802 mV             0.176 mV      0.850 mV
ff_hot            1.823 mV           1.998 mV            1.482 mV             0.596 mV      1.482 mV
ff_hot, 1.08 V    1.855 mV           2.375 mV            2.094 mV             0.410 mV      2.070 mV
ff, 1.32 V, 27 C  4.187 mV           3.645 mV            1.218 mV             0.473 mV      0.892 mV
================  =================  ==================  ===================  ============  ============

The first column is the clean-clone CI run of 68dc8ee (ff at 27 C: 6dd8f73). What is left of the
release part (the last two columns are of the two-frame runs) is section 1's first two computing frames, whose residuals at ff_hot read -2.00 mV
and -0.05 mV against +1.30 mV settled. The ringing at ff and 27 C is gone, and the worst drift
over the runs falls from 4.19 mV to 2.09 mV. At tt and ss_cold the drift is now almost all the
settled part, and at ff_hot with 1.08 V the two parts no longer happen to cancel, so it rises
by 0.24 mV.

What is left is the filter's step response to the charge that the sections add in every frame.
The settled residuals at ff, 1.32 V are +1.30, +0.36, +0.58 and -0.08 mV at 70 C and +1.01, -0.18,
-0.14 and -0.84 mV at 27 C (one-clearing-frame runs, f6b76d4; the settled part does not depend
on the reset). Their difference, +0.30 to +0.76 mV a section, is what the floating plates leak in
a frame at 70 C, and by itself it drifts the output by 2.30 mV (the recursion replayed with that
difference alone). The opening charge changes far less over 43 K. So the drift at ff_hot is set
by the leakage of the floating plates, which ``memory_leakage`` shows out of reach (section What
memory_leakage would need at ff_hot), and a null of the opening charge that cancelled it at 70 C
would leave 2 mV of the opposite sign at 27 C. ``drift_after_reset`` and
``drift_after_reset_low_supply`` therefore stand as out of reach after three attempts: the
leakage replicas on E1's summing node, those on E2's and E3's resets, and the clearing frames.

Sequencer bench and reset test
------------------------------

The sequencer is checked in Icarus by two benches in ``rtl/bench``, which ``benches/logic.py``
compiles and runs as the command bench ``logic``. It prints ``failures`` and ``unknown_outputs``
for the rows ``sequencer_bench`` and ``sequencer_reset``, and it stops with a nonzero exit when
Icarus is missing, a bench does not compile or reach its end, a line is missing or garbled, or a
bench checked fewer ticks or edges than its run holds.

``sequencer_bench`` samples the control word in the middle of every tick and compares it with a
timing table of its own, written out as one word for each tick of each phase rather than derived
from the RTL or from ``benches/phases.py``. C1's short is added from the release up to tick 1 of
T two frames on. The run is a power-up reset, six frames, a reset asserted in tick 5 of T2, a
release, a reset asserted in tick 2 of T3 of the second clearing frame, a release and five
frames, 535 ticks in all. Reset is asserted and released between clock edges. Every tick is also
held to these rules, each of which counts as a failure of its own:

=================  ==============================================================================
rule               checked
=================  ==============================================================================
table              every control against the table, with C1 shorted in the clearing frames
reset state        while rst_n is low, every array and reset closed, CIN's input plate on vcm,
                   ``cin_vin``, ``hold`` and ``e2_comp`` low
reset at once      1 ns after rst_n falls in the middle of a tick, the reset state
plate              ``cin_vcm`` and ``cin_vin`` never together, in reset as well
overlap            no ``e2_rst``, ``e4_rst``, ``e3_rst`` or ``c1_rst`` together with ``cin_vin``,
                   ``s1`` to ``s4``, ``hold``, ``e2_comp``, or in T1 to T4 ``ci4_i`` and ``c3a``
auto-zero          a ``ci4_i`` that opens after a tick of T opens into a tick with ``c1_rst`` and
                   ``cin_vcm`` high
own phase          ``s_i`` only in Ti, ``ci4_i`` only in Ti and T
hold               ``hold`` only in T4
e2_comp            ``e2_comp`` only in tick 7 of T1 to T4, and only with its section's arrays
clearing           ``c1_rst`` high from the release up to tick 1 of T two frames on
=================  ==============================================================================

CI4_i and C3a are auto-zeroed in T with the resets closed, so in T only ``cin_vin`` counts as an
evaluation control. In the clearing frames C1's short overlaps the arrays on purpose, so
``c1_rst`` is left out of the overlap rule there. CIN's input plate is the only plate with two
switches, so the plate rule has one pair. Two sections' arrays together are caught by the own
phase rule. The step of the real-number model against the ideal response is not part of the
bench, because the model does not exist yet.

``sequencer_reset`` holds rst_n low from time zero, samples the outputs 1 ns after every clock
edge from the first rising edge through the release and four frames after it (327 samples), and
counts every output bit that is x or z. It starts at the first edge because rst_n that begins
low has no falling edge in simulation, so the register is loaded only by the first clock edge.

The planted fault ``tests/faults/e4_reset_overlap.patch`` holds E4's feedback short for ticks 1
to 3 instead of 1 and 2, so E4 is still shorted in tick 3 of T1 to T4 when CD4_i connects to its
summing node. It is entered as a ``[[fault]]`` that must fail ``spec:sequencer_bench``. The
tests in ``tests/test_logic.py`` run the bench on the sequencer, on the patched copy and on
copies with other slips (``benches/logic.py --rtl``, Icarus 13.0, at 3385c0d):

=============================================  ==========  ===============
sequencer                                      failures    unknown_outputs
=============================================  ==========  ===============
``rtl/sequencer.sv``                           0           0
E4's short held into tick 3 (planted fault)    182         0
``cin_vcm`` held to tick 6, with ``cin_vin``   42          0
one clearing frame                             188         0
reset taken at the clock edge only             2           0
clearing count not reset                       471         288
=============================================  ==========  ===============

A synchronous reset is caught only by the reset at once rule, since the sequencer is otherwise
clocked through the same states. The clearing count left out of the reset makes ``c1_rst`` x
from the release on.

One failure was met in the bench itself. Icarus returned an empty string from a function whose
``return`` held a ``$sformatf`` call, so the failure lines named no phase and no s or ci4
control. Each such function now assigns the text to a variable and returns that. Verilator's
lint (``--lint-only --timing -Wall``) of both benches with the sequencer is clean, and
``signoff validate`` reads the configuration with the new bench and fault. ``signoff sim`` and
``signoff run`` were not run, so neither the rows nor the planted fault have been judged by
signoff yet. The fault was checked by hand on a patched copy of the project.

The clean-clone CI run of 63ef013, which adds E2's extra compensation to the two clearing frames,
reads a drift of 0.865 mV at tt, 1.044 mV at ss_cold, 1.364 mV at ff_hot and 2.014 mV at ff_hot
with 1.08 V (extracted slice). The release part stays at 0.21 to 0.60 mV, but the settled part at
ss_cold rises from 0.850 mV to 1.080 mV, so the compensation changes the charge that E2 leaves in
every frame there. That has not been traced.
