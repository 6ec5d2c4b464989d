# fenstep

fenstep is a 6-bit differential switched step attenuator with its output driver amplifier, for the receive channel of a 24 to 30 GHz imaging sensor on IHP SG13G2. It covers 31.5 dB in 0.5 dB steps between 100 Ω differential ports, from a single 1.2 V ±10 % supply over 0 to 85 °C. Seven resistive cells of stacked sg13_lv_nmos switches sit on a 100 Ω artificial line of lumped coils, and a common-emitter npn13G2 pair restores the loss of the reference state. The switch gates are driven from a regulated rail that holds the switch on-resistance in proportion to the rppd resistors over the corners.

## 1. Block diagram

The signal path and the blocks are shown below. Each `L` is a pair of lumped Q = 12 coils, one on each side of the line, outside the attenuator cells.

```
 inp/inn                                                                                 outp/outn
 100 Ω ─ L/2 ─ pi8 ─ L ─ t4 ─ L ─ st05 ─ L ─ t2 ─ L ─ st1 ─ L ─ pi8 ─ L ─ pi8 ─ L/2 ─┬─ da ──── 100 Ω
               b4        b3       b0         b2       b1        b5        b5         │
         └──────────────────────────── atten_core ──────────────────────────────────┘  da_bias: iref -> vb, ib
   swdrv x7, b -> ctl, ctlb, powered from vdrv          ronbias: ib -> vdrv
```

The pins of the IP are listed in the next table. Bit k = 1 adds its weight of attenuation, so code 0 is the reference state and code 63 the maximum state.

| Pin | Level | Description |
|---|---|---|
| inp, inn | 0 V DC | RF input, 100 Ω differential |
| outp, outn | 0 V DC | RF output, 100 Ω differential, AC-coupled |
| b0 … b5 | 0 or vdd | weights 0.5, 1, 2, 4, 8 and 16 dB |
| iref | about 1 Vbe | bias reference current, 0.5 mA, from the bench |
| vdd, vss | 1.2 V ±10 % | supply |

## 2. Results

RESULTS_TABLE

## 3. Commands

`make` builds the leaf netlists from xschem and runs the main benches at the typical corner, printing their figures. `make check` runs the measurement tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI runs `.ci/run`, which installs what it uses and calls `make check`.

## 4. Tools

The project needs the following tools, all of which CI expects on the machine.

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. It runs the benches at every corner and mismatch sample and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`. |
| ngspice 45 | Every bench, one thread a run |
| xschem | Leaf netlists, with the kit's xschemrc |
| IHP SG13G2 kit | Devices and models, under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, scipy, scikit-rf and pytest | Post scripts, measurement code and its tests (installed from PyPI by `.ci/run`) |

## 5. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols, `xschemrc` |
| `spice/` | `atten_core.spice`, `fenstep.spice`, `coil.spice` |
| `benches/` | ngspice decks and their post scripts |
| `fenstep/` | Measurement functions shared by the benches |
| `signoff/` | Sign-off configuration, the locked limits copy, `pending` |
| `tests/` | pytest, `cases/`, `faults/` |
| `doc/` | Design review table, design notes |
