Design notes
============

Each failure met while designing is kept here with its cause and its fix. Figures name the
bench and corner that made them; every one comes from the schematic (xschem leaf cells with
the hand-written SPICE above them), simulated through ``signoff sim``. Nothing here comes from
an extracted layout or from the real-number model, which do not exist yet.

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
there, over the 15 minutes that the plan allows. The bench's limit is set to 120 minutes.
