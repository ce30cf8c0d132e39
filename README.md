# Coaxtune

Coaxtune is a band-select current-mode bandpass filter for the medium-wave
front end of an AM and beacon receiver on IHP SG13G2 (1.2 V sg13_lv devices).
It is one bulk-driven CDTA biquad with grounded C1, C2 and R1, tuned in four
steps from 1.1 MHz by switching the unit pairs of its split-network
transconductor, so that f0 rises as √n.

```
 mixer 50k||1p                        R1 60k rppd
  ──o──► iin = p ─[p conveyor]─► X ───/\/\/\─── n ─[n conveyor]─► z ──► OTA3 (bulk in, vs vmid)
                  (input port)    │ ▲               (holds vmid)  │ │        │x+        │x−
                              C1 ═╡ └──────────────── x+ ─────────┼─┼────────┘          │
                                 vss                          C2 ═╡ └ zc ─► outmirror ─► ibp
  ibias ─► bias (cascodes, replica gate bias,                    vss      outmirror ─► ilp ◄┘
           mid-rail vmid, power-on hold)
  nsel1,0 ─► band_select ─► en[3:1], en_b[3:1] ─► OTA3: four unit pairs, one TG each

  I_BP/I_in = s C2 / (R1 C1 C2 s² + C2 s + n gmb),  w0 = sqrt(n gmb / (R1 C1 C2)),  Q = sqrt(n gmb R1 C1 / C2)
```

## Results

First-cut transistors, schematic (ngspice 45, kit models, estimated wire
loads). Every figure is from one `signoff run signoff/coaxtune.toml` (the
`make test` of a clean clone), from the bench named beside it. Corners are the
specification's: tt 1.20 V 27 °C; ss_cold 1.08 V −20 °C and ss_hot 1.08 V
85 °C with wcs passives; ff_cold 1.32 V −20 °C and ff_hot 1.32 V 85 °C with bcs
passives.

| row | limit | tt | worst of the four extreme corners | bench |
|---|---|---|---|---|
| f0 at n = 1 | 0.8 to 1.5 MHz | 1.104 MHz | 0.897 (ss_hot) to 1.367 MHz (ff_cold) | ac |
| f0(4)/f0(1) | 1.7 to 2.2 | 1.982 | 1.971 (ff_hot) | ac |
| f0(4)/f0(1), 30 fixed-seed mismatch samples at tt | 1.7 to 2.2 | 1.910 to 2.033 | | ac |
| f0(n)/(√n f0(1)), n = 2, 3, 4 | 0.85 to 1.10 | 0.991 to 0.996 | 0.985 (ff_hot) | ac |
| gain at each state's f0, stepping n 1 → 4 | ±1 dB at tt, ±3 dB | −0.29 to −0.43 dB | −0.67 dB (ss_hot) | steps |
| selectivity, f0 over 3·f0 | ≥ 8 dB | 10.5 dB (n = 1) to 15.6 dB | 10.1 dB (ff_hot, n = 1) | steps |
| supply ripple out, 10 mV at f0 | ≤ 5% (stretch 1%) | 0.54 to 1.13% | 1.18% (ss_cold) | ac |
| THD at f0, 2 µA peak | ≤ −40 dB | −53.9 dB | −41.3 dB (ff_hot) | thd |
| well forward bias, 2 µA peak | ≤ 400 mV | 182 mV | 183 mV | thd |
| well forward bias, supply ramp | ≤ 400 mV | 110 mV | 279 mV (ss_cold) | startup |
| settling after the ramp | ≤ 100 µs | 26.0 µs | 27.1 µs (ss_hot) | startup |
| phase margin of each OTA loop | ≥ 50° | 61.2° | 56.4° (ff_hot, n conveyor) | stab |
| supply current, n = 4 | ≤ 250 µA at tt | 179.6 µA | | supply |
| input-referred noise at f0 (estimate from .noise) | ≤ 20 pA/√Hz (stretch) | 9.6 to 14.6 | 15.4 (ss_hot) | noise |

Not built yet, and listed in `signoff/pending`: the model and its agreement
row, the band-select RTL with its bench and OpenROAD flow, OTA3's layout, the
planted faults, the crossings runs and the datasheet. The 1% supply-ripple
stretch is missed at n = 3 and 4 (1.13% at tt, 1.18% at ss_cold). THD at
ff_hot meets its row with only 1.3 dB to spare; the n conveyor's class-A
output is the larger part of it.

![Bandpass responses at tt](doc/plots/bandpass.png)

The plot is from `make sim` (schematic, tt, benches ac and steps run by hand).

## Use

    make sim     # the whole filter at tt: f0, Q, gain at f0 and selectivity per state, doc/plots/bandpass.png
    make test    # the measurement code's tests, then signoff run on every configuration in signoff/

`make blocks` runs the block decks at tt (bias levels, the conveyors' Zin and
gains, OTA3's gm per state). The project needs ngspice 45, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for the plot),
and `signoff`, the project's sign-off command: it runs the benches at every
corner and holds each figure to the locked limits. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`. `.ci/run` installs what the tests use and runs
`make test`.

`make test` took 389 to 456 s (6.5 to 7.6 minutes) over four clean-clone
runs of `.ci/run` on 8 cores.

## Layout of the repository

`cells/` one hand-written SPICE subcircuit a block, and the top level
`coaxtune.spice`; `benches/` the plain ngspice decks that signoff runs, the
fixture they share, and `blocks/` for the block runs; `coaxtune/` the
measurement code (`measure.py`) and `make sim`; `signoff/` the locked limits
(copied unchanged), the configuration and the pending list; `tests/` the
measurement code's tests and their cases; `doc/` the block interfaces, the
design notes and the review table.

## References

- S. Bisariya and N. Afzal, "BDCDTA-based Reconfigurable Frequency Selective
  Filter Structures for Medium Wave Communication and Biomedical Signal
  Processing Applications": the architecture, Sections 2 and 3.1, equations
  (1) to (5).
- Dehran et al., "Switched Capacitor Biquad Filter Using CDTA", Section 3.
