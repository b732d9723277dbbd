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
                └────────── CI4 ◄────────────┼──────────────────────────────────┘
                                             └── C3a ──► E3 ──► hold ──► E5 ──► vout (5 pF)
 clk, rst_n ──► sequencer (SystemVerilog) ──► phase drivers (kit cells) ──► every switch
```

## Results

Figures from `signoff sim` runs on the schematic (xschem leaf cells with the hand-written SPICE
above them), except e1_phase_margin, which comes from the extracted E1 slice. Nothing here comes
from the real-number model yet; `signoff/pending` lists every row that is not met or not built.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| step_typical, step error | 2% of step | 2.00% | 0.74% | 3.46% | `step`, transistors, schematic |
| step_negative (own row), -200 mV step | 2% of step | - | 1.14% | - | `step_negative`, transistors, schematic |
| supply_current | 125 uA | 63.9 uA | 47.5 uA | 88.3 uA | `step`, frame average; leaves out the sequencer logic (d_cosim) |
| offset (reported) | - | -0.59 mV | -0.74 mV | -2.87 mV | `step`, before the step |
| e1_phase_margin | 55 deg | 61.6 deg | 73.5 deg | 60.5 deg | `e1_loop`, extracted E1 slice (`signoff run signoff/e1_slice.toml`) |
| e1_settling | 6 us | 3.19 us | 3.45 us | 3.19 us | `e1_settle`, schematic, before the E1 slice was drawn |
| amplifier_stability | 55 deg | 73.1 deg | 74.7 deg | 69.3 deg | `amps`, schematic |
| bias_startup | 20 us | 1.67 us | 1.66 us | 1.47 us | `startup`, schematic |
| noise (estimate) | 200 uV rms | 247 uV | 212 uV | 282 uV | `noise`, schematic: charges frozen at each switching instant, from .noise of that switch state, through the frame recursion, with the split CI4's auto-zero |
| model_agreement, f3db, stopband, thd | | not built | | | the real-number model is an open item |
| sequencer bench, reset test, flow | | not built | | | open items |

The whole filter runs at every corner with the sequencer driving every switch through the phase
drivers. At tt the step error is exactly at the 2% limit, with no margin. Nearly all of it is an
offset that builds up after reset: the charge and gate leakage of the summing-node switches. The
same effect takes ff_hot to 3.46%, and the noise estimate is more than twice its limit. The E1
slice is drawn and signs off on its own (DRC, LVS, extraction and e1_phase_margin), and the models
configuration now simulates its extraction, whose wiring capacitance is far over the estimated
loads; the step rows have not been run on it yet. The real-number model, the sequencer's own
benches and flow, the datasheet and three of the four planted faults are not built yet. Each of
these is a row of `signoff/pending`, with its figure.

## Set-up

The project needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice with XSPICE and the Icarus
co-simulation library (`ivlng`), xschem, Magic, Icarus Verilog, Python 3 with NumPy and pytest,
the KLayout Python module (`$PYTHON_EXE`, default python3), and
`signoff`, the sign-off command installed on the design machines. `signoff` judges every row of
the specification; only its last line SIGNOFF PASS means signed off.

    make step    # the typical step run: the whole filter on transistors at tt (about 30 minutes)
    make test    # the tests: pytest, then signoff run on each configuration in signoff/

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
