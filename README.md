# vetmux-biquad

vetmux-biquad is an eighth-order Butterworth switched-capacitor low-pass filter for the ECG
channel of a wearable patch chip, in IHP SG13G2 (sg13_lv MOS, cap_cmim capacitors) on a 1.08 V
to 1.32 V supply from 0 C to 70 C. It updates at 16 kHz and band-limits the signal for a slower
ADC; a passive RC ahead of it rejects images near the clock.

One biquad is multiplexed over the four second-order sections. A frame of 62.5 us holds five
phases of 12.5 us: phase T samples the input and phases T1 to T4 each solve one backward-Euler
section (1 + b D + c D^2) P_i = P_(i-1), with D = 1 - z^-1, c = 19.613 and
b = 1.2280, 4.4209, 6.8646, 8.1872. The biquad is built from slow multiplexed differentiators
(E2 and E4) and a fast multiplexed integrator (E1) with a local first-difference array, and has
no slow integrator. The ideal response of these coefficients has its -3 dB point at 500.4 Hz and
at least 89.3 dB of attenuation from 2 kHz to 8 kHz, and every row is held to that response.

```
            CIN                        CD1_i (local, b_i)
 vin ──10k──┤├──┐               ┌────────┤├────────┐
                │   ┌── C1 ──┐  │                  │
                ├───┤  E1    ├──┴── e1_out ──┬── CD2_i ──► E2 ── CD4_i ──► E4 ──┐
                │   └────────┘               │   (b_i)         (c/CI4 b_i)      │
                └──────── CI4_i ◄────────────┼──────────────────────────────────┘
                                             └── C3a ──► E3 ──► hold ──► E5 ──► vout (5 pF)
 clk, rst_n ──► sequencer (SystemVerilog) ──► phase drivers (kit cells) ──► every switch
```

## Results

Figures from one clean-clone CI run (`.ci/run`, `signoff run` on each configuration, commit 7423737,
60 minutes) at reltol 1e-4, with the E1 slice simulated from its extracted layout and every other
block from its schematic (xschem leaf cells with the hand-written SPICE above them). Nothing comes
from the real-number model yet. `signoff/pending` lists every row that is not met, not measured or
not built.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| step_typical, step_corners | 2% of step | 1.62% | 1.09% | 1.40% | `step`, extracted E1 slice |
| step_negative (own row) | 2% of step | - | 0.86% | - | `step_negative`, extracted E1 slice |
| supply_current | 125 uA | 105.1 uA | 77.1 uA | 146.5 uA | `step`, extracted E1 slice, whole frames after the step (tt is the row) |
| offset before the step (reported) | - | -0.33 mV | -0.05 mV | -1.73 mV | `step`, extracted E1 slice |
| offset_estimate (own row) | +-1 mV | -1.90 mV | -0.79 mV | -2.41 mV | `sections`, extracted E1 slice |
| e1_phase_margin | 55 deg | 65.9 deg | 72.9 deg | 63.8 deg | `e1_loop`, extracted E1 slice |
| e1_settling | 6 us | 3.17 us | 3.85 us | 3.18 us | `e1_settle`, extracted E1 slice, against the final value |
| memory_leakage (own row) | 0.25 fC | 0.26 fC | 0.04 fC | 1.95 fC | `leakage`, schematic cells (CI4 at every corner) |
| offset_mismatch (own row) | +-1 mV | -3.37 to -1.05 mV | - | - | `sections`, 8 fixed-seed mismatch samples, extracted E1 slice |
| e1_margin_mismatch (own row) | 55 deg | 64.87 deg, least of 8 samples | - | - | `e1_loop`, 8 fixed-seed mismatch samples, extracted E1 slice |
| amplifier_stability | 55 deg | | | 69.3 deg, least of every corner | `amps`, schematic |
| bias_startup | 20 us | | 1.67 us, longest of every corner | | `startup`, schematic |
| noise (estimate) | 200 uV rms | 246 uV | 206 uV | 282 uV | `noise`, schematic |
| e1_area (reported) | - | 121,890 um2 | | | `signoff run signoff/e1_slice.toml`, drawn layout |
| model_agreement, f3db, stopband, thd | | not built | | | the real-number model is an open item |
| sequencer bench, reset test, flow | | not built | | | open items |

E1's offset no longer reaches the output through CI4: CI4 is four capacitors, each auto-zeroed on
E1's summing node while E1 is in unity gain in phase T. The switches on the summing nodes have no
dummies, and their PMOS is 1.25 times as wide as their NMOS, which nulls the opening charge of a
narrow gate at every corner. A held-off NMOS on each side of every such switch cancels the
switch's off-state leakage at ff_hot, which had put 148 pA into E1's summing node and +16.2 mV on
the offset estimate there. On the present drawing the estimate reads -1.90 mV at tt and -2.41 mV
at ff_hot, still outside its 1 mV, and the floating CI4 plates leak more than before (1.95 fC at
ff_hot, 0.26 fC at tt). The step runs on the first drawing of the slice missed their 2% by 7.6%
to 14.6%, because its wiring lay across C1 and made it 12% too large. Re-routed by role, with C1
drawn small by the reset switch's strips, they meet 2% at every corner (1.62% at tt). The noise estimate misses 200 uV at every corner after six
recorded design points. The E1 slice is drawn, DRC clean and LVS matched, and signs off on its
own configuration.

## Set-up

The project needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice with XSPICE and the Icarus
co-simulation library (`ivlng`), xschem, Magic, Icarus Verilog, Python 3 with NumPy and pytest,
the KLayout Python module (`$PYTHON_EXE`, default python3), and
`signoff`, the sign-off command installed on the design machines. `signoff` judges every row of
the specification; only its last line SIGNOFF PASS means signed off.

    make step       # the typical step run: the whole filter on transistors at tt (over two hours)
    make test       # the tests: pytest, then signoff run on each configuration in signoff/
    make crossings  # each block's shortest bench at the four crossings of the ranges, outside CI (about an hour, two runs at once)

`.ci/run` installs what a fresh machine lacks and runs `make test`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vcm | input | mid-rail, driven through 1 kOhm and decoupled on chip by 20 pF |
| vin | input | analog input, arriving through 10 kOhm |
| clk | input | 640 kHz master clock, 8 ticks a phase |
| rst_n | input | clears the sequencer and every stored charge |
| vout | output | held output, updated once a frame at the end of T4, drives 5 pF |

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: the OTAs E1 to E5, the bias, transmission gates, capacitor cells and arrays, track-and-hold, phase drivers |
| spice/ | the levels above the leaves: e1_slice, core, biquad and the top vetmux_biquad |
| rtl/ | the sequencer |
| model/ | the capacitor mapping with the ideal response, and the measurements the benches use |
| benches/ | ngspice decks and the command benches (step, loop, settling) |
| layout/ | the Magic script that draws the E1 slice (`make layout`) |
| signoff/ | the configurations, the locked limits and the open items |
| doc/ | design notes and the design review |
| tests/ | pytest tests of the mapping, the measurements and the sequencer's controls |
