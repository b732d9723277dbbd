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

Figures from one clean-clone CI run (`.ci/run`, `signoff run` on each configuration, commit 63ef013,
104.2 minutes, with a few other simulations on the same cores) at reltol 1e-4, with the E1 slice simulated from its extracted layout and every other
block from its schematic (xschem leaf cells with the hand-written SPICE above them). Nothing comes
from the real-number model yet. `signoff/pending` lists every row that is not met, not measured or
not built.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| step_typical, step_corners | 2% of step | 0.51% | 0.71% | 0.59% | `step`, upward step, extracted E1 slice |
| step_negative (own row) | 2% of step | 0.39% | 0.78% | 1.48% | `step`, downward step, extracted E1 slice |
| drift_after_reset (own row) | 1 mV | 0.87 mV | 1.04 mV | 1.36 mV | `step_zero`, zero input, extracted E1 slice |
| drift_after_reset_low_supply (own row) | 1 mV | | | 2.01 mV at 1.08 V | `step_zero`, zero input, extracted E1 slice |
| proportional part of the step error (printed) | - | 0.25% | 0.15% | 0.66% | `step`, half the difference of both steps less the ideal |
| supply_current | 125 uA | 107.3 uA | 78.6 uA | 149.7 uA | `step`, extracted E1 slice, whole frames after the step (tt is the row) |
| offset before the step (reported) | - | -0.75 mV | -0.12 mV | -2.32 mV | `step`, extracted E1 slice |
| offset_estimate (own row) | +-1 mV | +0.12 mV | +0.68 mV | -1.14 mV | `sections`, extracted E1 slice |
| offset_mismatch (own row) | +-1 mV | +0.04 to +0.19 mV | - | - | `sections`, 8 fixed-seed mismatch samples, extracted E1 slice |
| memory_leakage (own row) | 0.25 fC | 0.241 fC | 0.046 fC | 2.385 fC | `leakage`, each plate at both ends of its range in a transient |
| summing_leakage, E1, E2 and E3 (own rows) | +-1 pA | +0.15 / +0.20 / +0.05 pA | +0.02 / +0.03 / +0.01 pA | +0.59 / +0.84 / +0.26 pA; at 1.08 V +0.10 / +0.19 / +0.10 pA | `summing_leakage`, schematic cells |
| e1_phase_margin | 55 deg | 73.5 deg | 76.5 deg | 70.4 deg | `e1_loop`, extracted E1 slice |
| e1_settling | 6 us | 3.19 us | 4.15 us | 3.18 us | `e1_settle`, extracted E1 slice, against the final value |
| amplifier_stability | 55 deg | | | 69.3 deg, least of every corner | `amps`, schematic |
| noise (estimate) | 200 uV rms | 210 uV | 177 uV | 242 uV | `noise`, schematic |
| e1_area (reported) | - | 122,170 um2 | | | `signoff run signoff/e1_slice.toml`, drawn layout |
| model_agreement, f3db, stopband, thd | | not built | | | the real-number model is an open item |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 and 0 | | | `logic`, Icarus, no corners; the model's step check inside it is an open item |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built | | | open items |

E1's offset no longer reaches the output through CI4: CI4 is four capacitors, each auto-zeroed on
E1's summing node while E1 is in unity gain in phase T. The switches on the summing nodes have no
dummies, and their PMOS is 1.25 times as wide as their NMOS, which nulls the opening charge of a
narrow gate at every corner. Beside every switch on the summing nodes of E1, E2 and E3 sit two
leakage replicas of it, a PMOS with its gate and well on the node and an NMOS with its gate on the
node, whose diffusions lie half a supply away. They copy the off switch's junction and gate-edge
currents with the opposite sign, so the null holds at 1.08 V as well as at 1.32 V. C1 is drawn
smaller by the parasitics that the drawn slice adds across it, its reset switch's strips and the
path from E1's output through the floating CD1 plates to the summing node.

The step bench runs an upward and a downward 200 mV step side by side and prints the part of the
error that turns with the step. The drift after reset is read from a zero-input run at every
corner and at the fast, hot corner with the low supply, because the half-sum of the step pair
does not agree with it within 0.2 mV. The drift is a ringing from the state that the release of
reset leaves, not a steady offset, and it misses 1 mV at ff_hot. memory_leakage judges every
floating plate at both ends of the range that a transient shows it covering, and is out of reach
at ff_hot after three recorded attempts. The noise estimate takes each switch opening's kT/C
against the series capacitance and misses 200 uV at tt and ff_hot. The E1 slice is drawn, DRC
clean and LVS matched, and signs off on its own configuration.

## Set-up

The project needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice with XSPICE and the Icarus
co-simulation library (`ivlng`), xschem, Magic, Icarus Verilog, Python 3 with NumPy and pytest,
the KLayout Python module (`$PYTHON_EXE`, default python3), and
`signoff`, the sign-off command installed on the design machines. `signoff` judges every row of
the specification; only its last line SIGNOFF PASS means signed off.

    make step       # the typical step run: upward and downward steps of the whole filter on transistors at tt (about an hour, two cores)
    make test       # the tests: pytest, then signoff run on each configuration in signoff/
    make crossings  # each block's shortest bench at the four crossings of the ranges, outside CI (about an hour, two runs at once)
    make step-zero CORNER=ff_hot VDD=1.32 VCM=0.66   # the zero-input run at one corner, outside CI (about an hour)
    make drift-mismatch                              # the zero-input run on eight mismatch samples at tt, outside CI (JOBS=4 for four at a time)

`.ci/run` installs what a fresh machine lacks and runs `make test`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vcm | input | mid-rail, driven through 1 kOhm and decoupled on chip by 20 pF |
| vin | input | analog input, arriving through 10 kOhm |
| clk | input | 640 kHz master clock, 8 ticks a phase |
| rst_n | input | clears the sequencer and every stored charge; after its release two frames run with E1 in unity gain, so the third frame is the first that computes |
| vout | output | held output, updated once a frame at the end of T4, drives 5 pF |

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: the OTAs E1 to E5, the bias, transmission gates, capacitor cells and arrays, track-and-hold, phase drivers |
| spice/ | the levels above the leaves: e1_slice, core, biquad and the top vetmux_biquad |
| rtl/ | the sequencer, and its self-checking bench and reset test under rtl/bench/ |
| model/ | the capacitor mapping with the ideal response, and the measurements the benches use |
| benches/ | ngspice decks and the command benches (step, loop, settling) |
| layout/ | the Magic script that draws the E1 slice (`make layout`) |
| signoff/ | the configurations, the locked limits and the open items |
| records/ | a configuration of runs that are recorded outside CI (zero-input mismatch samples, the seeded kT/C check) |
| crossings/ | the configuration of the crossings of the ranges, outside CI |
| doc/ | design notes and the design review |
| tests/ | pytest tests of the mapping, the measurements and the sequencer's controls |
