# Coaxtune datasheet

Band-select current-mode bandpass filter, IHP SG13G2, 1.2 V.

## 1. Description

Coaxtune is a band-select current-mode bandpass filter for the medium-wave
front end of an AM and beacon receiver. It is one bulk-driven current
differencing transconductance amplifier (CDTA) with grounded C1, C2 and R1,
after "BDCDTA-based Reconfigurable Frequency Selective Filter Structures for
Medium Wave Communication and Biomedical Signal Processing Applications",
Section 3.1. Two static pins switch the unit pairs of its transconductor, so
that the centre frequency steps from about 1.1 MHz as √n for n = 1 to 4.
It runs from one 1.2 V supply with the kit's sg13_lv devices, and nothing in
it is trimmed.

```
 mixer 50k||1p                        R1 60k rppd
  ──o──► iin = p ─[p conveyor]─► X ───/\/\/\─── n ─[n conveyor]─► z ──► OTA3 (bulk in, vs vmid)
                  (input port)    │ ▲               (holds vmid)  │ │        │x+        │x−
                              C1 ═╡ └──────────────── x+ ─────────┼─┼────────┘          │
                                 vss                          C2 ═╡ └ zc ─► outmirror ─► ibp
  ibias ─► bias (cascodes, replica gate bias,                    vss      outmirror ─► ilp ◄┘
           mid-rail vmid, power-on hold)
  nsel1,0 ─► band_select ─► en[3:1], en_b[3:1] ─► OTA3: four unit pairs, one TG each
```

The filter follows equations (3) to (5) of that paper, with n·gmb the
transconductance of the n unit pairs that are on.

    I_BP/I_in = s·C2 / (R1·C1·C2·s² + C2·s + n·gmb)
    I_LP/I_in = n·gmb / (R1·C1·C2·s² + C2·s + n·gmb)
    w0 = sqrt(n·gmb / (R1·C1·C2)),   Q = sqrt(n·gmb·R1·C1 / C2)

## 2. Pins

The top cell `coaxtune` (cells/coaxtune.spice) has the pins in the table
below.

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground, and the quiet return of C1 and C2 |
| ibias | input | 10 µA reference current sourced into the pin |
| iin | input | the mixer's signal current, into the p conveyor |
| nsel1, nsel0 | input | static CMOS select, n = 1 + 2·nsel1 + nsel0 |
| ibp | output | bandpass current, 4 µA quiescent plus i_BP, sourced into the next stage's nMOS input mirror |
| ilp | output | lowpass current, 8 µA quiescent less i_LP, sourced into the next stage's nMOS input mirror |

The select pins set the state as the next table shows.

| nsel1 | nsel0 | n | unit pairs on | f0 at tt, schematic (make sim) |
|---|---|---|---|---|
| 0 | 0 | 1 | 1 | 1.101 MHz |
| 0 | 1 | 2 | 1, 2 | 1.551 MHz |
| 1 | 0 | 3 | 1 to 3 | 1.895 MHz |
| 1 | 1 | 4 | 1 to 4 | 2.182 MHz |

## 3. Operating conditions

The figures of this datasheet hold over the conditions below, which are the
specification's. Its five corners combine them.

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | −20 to 85 °C |
| passives (rppd, cap_cmim) | the kit's typical, bcs and wcs |
| source | 50 kΩ ∥ 1 pF Norton source to a quiet node at vdd/2 |
| loads | nMOS input mirrors of the next stage on ibp and ilp |

The corners are tt (1.20 V, 27 °C), ss_cold (1.08 V, −20 °C) and ss_hot
(1.08 V, 85 °C) with wcs passives, and ff_cold (1.32 V, −20 °C) and ff_hot
(1.32 V, 85 °C) with bcs passives.

## 4. Electrical characteristics

The table below gives every row of the specification and of the project's
own sign-off configuration, with its limit and the worst figure at each
corner. The figures are from transistors in ngspice with OTA3 simulated from
its Magic extraction and the other blocks as schematics. The run that made
them is named in the table's first line. A row of kind mismatch is judged in
every sample of a fixed-seed mismatch run at one corner, and a stretch row
gates nothing. Rows that the run did not measure are left out; section 8
lists them.

<!-- characteristics: begin -->
<!-- characteristics: end -->

OTA3 alone has its own rows in the configuration signoff/ota3.toml, judged on
its extraction. The next table gives them.

| row | limit | tt | range over the five corners |
|---|---|---|---|
| gm at n = 1 | 18.4 to 35.4 µS | 26.30 µS | 23.28 (ss_hot) to 29.49 µS (ff_cold) |
| gm(4)/(4·gm(1)) | 0.95 to 1.05 | 1.000 | 0.999 to 1.003 |
| area | | 27 811 µm² | |

## 5. Typical curves

The four bandpass responses at tt come from `make sim`, which runs the
schematic (OTA3 included as a schematic) in ngspice at 1.20 V and 27 °C.

![Bandpass responses, tt, schematic](plots/bandpass.png)

The steps transient of the same run steps n from 1 to 4 with equal tones at
each state's f0 and 3·f0. The shaded windows are those the gain and
selectivity are measured over.

![Steps transient, tt, schematic](plots/steps.png)

The harmonics of the bandpass output with a 2 µA-peak input at each state's
f0 come from the thd bench of the same run.

![Harmonics at f0, tt, schematic](plots/thd.png)

OTA3's layout is drawn by layout/ota3.py and plotted by layout/plot.py.

![OTA3 layout](plots/ota3_layout.png)

## 6. Changes from the published element

The published filter runs at ±0.6 V in a 180 nm process with ideal ground and
switches. The list below says what changed here and why.

1. **One 1.2 V supply with a mid-rail node.** The ground of the published
   element becomes vmid, made by an rppd divider and two cap_cmim RC sections.
   vmid sets DC levels only. Two sections keep vmid from lagging the supply
   ramp while they filter the supply ripple that OTA3 compares z against.
2. **C1 and C2 return to vss.** vss is quiet and vmid is not, so the
   capacitors hold no ripple of vmid.
3. **The input enters the p conveyor, whose output drives X.** X is not a
   virtual ground. Fed straight into X, the mixer's 50 kΩ would take
   Rs/(Rs + R1) of the signal at f0 and divide Q by 1 + R1/Rs.
4. **One transmission gate in each unit's tail.** The published element
   switches the split network's transistors. Here a unit is turned off by one
   transmission gate in series with its tail current source, so the switch's
   on-resistance stays out of gm and only uses the tail's headroom at 1.08 V.
   Unit 1's gate is tied on, so that all four units match. The off units
   still leak nanoamperes at ff_hot through their gates.
5. **OTA3 has no Miller capacitor.** It is single-stage, with no loop of its
   own. Only the resonator closes around it.
6. **Indirect Miller compensation in the conveyors.** The compensation
   capacitor goes from the pin into the source of the mirror's output
   cascode. On the gate node it loaded the slow node, and the n conveyor's
   input impedance at 9 MHz was 5.9 kΩ at tt on the first circuit.
7. **Class-A outputs.** The conveyors' output stages carry a quiescent
   current larger than the signal's peak, so that no output crosses over.
8. **A second-harmonic leg in each OTA3 unit.** A third bulk-driven leg on z
   takes part of the tail. It cancels most of the curvature of the body
   effect, which made 0.95% of second harmonic at the design swing.
9. **A phase-lead capacitor in OTA3.** 41 fF in each unit, from z into the
   diode node of the vmid side, cancels part of the lag of the bulk-driven
   devices and the mirrors. Its lead tracks that lag with temperature.
10. **A quarter-scale lowpass branch.** OTA3's x− output is a quarter-scale
    copy with no quiescent, and outmirror mirrors it 1:4 with an 8 µA
    quiescent. A full-scale branch did not fit OTA3's current budget.
11. **Degenerated output copies in the n conveyor.** Each copy sits over
    10 kΩ of rppd, so that threshold mismatch between the copies makes little
    second harmonic.
12. **Replica gate bias and a power-on hold.** A replica sets the bulk-driven
    devices' gate bias, so that each source sits about 100 mV above its well
    at every corner. Until vmid has settled, a hold keeps X, n and z at a copy
    of vmid and the tails off, so that no well is forward-biased in the supply
    ramp. A level detector and a delay release it at any ramp rate.
13. **Every bulk-driven pMOS in its own n-well.** The bulk is the input, so
    each well is a signal node, and the wells' capacitance is part of C2.

## 7. Model and its agreement

The model in coaxtune/model.py solves equations (3) to (5) as three node
equations at X, n and z. Each error term comes from a block run at the same
corner, on the same netlist as the whole filter, with OTA3 extracted. OTA3's
run gives gm per state with its phase, its output admittance at X, its input
admittance at z and its supply path. The conveyors' run gives both input
impedances, the current gains and their own loads at X and z. The bias run
gives vmid's ripple per volt on vdd. R1, C1 and C2 come from the kit's
devices at the corner, and the Norton source and the wire loads are in it
too. The transmission gates' drop and the off units' leakage are fitted from
OTA3's four states.

The bench `model` runs those decks and the whole filter's AC, and prints the
model's f0 error in each state. The table below gives it at each corner from
`signoff sim signoff/coaxtune.toml model` runs on this design (OTA3
extracted, the other blocks schematic). The limit is ±5%.

| corner | n = 1 | n = 2 | n = 3 | n = 4 | f0(1), model | f0(1), transistors |
|---|---|---|---|---|---|---|
| tt | −0.040% | −0.095% | −0.129% | −0.146% | 1.0783 MHz | 1.0787 MHz |
| ss_cold | +0.075% | +0.001% | −0.047% | −0.070% | 0.9400 MHz | 0.9393 MHz |
| ss_hot | +0.094% | +0.009% | −0.031% | −0.047% | 0.8770 MHz | 0.8762 MHz |
| ff_cold | −0.096% | −0.163% | −0.205% | −0.230% | 1.3339 MHz | 1.3352 MHz |
| ff_hot | +0.202% | −0.044% | −0.163% | −0.216% | 1.2433 MHz | 1.2407 MHz |

Equation (5) alone, with the measured gm and the bare R1, C1 and C2, reads
10.8 to 11.6% high. The largest term it leaves out is OTA3's input
capacitance at z (337 fF extracted), worth 5.4% of f0. The model's supply
ripple reads 0.16 to 0.59 points under the ac bench's, because the
conveyors' and the output mirror's own supply paths have no block run.

The model's responses lie over the transistors' at tt in the next plot, from
`make mc`.

![Model against transistors, tt](plots/model_ac.png)

`make mc` runs 10 000 samples of the model at tt with seed 20261224. The gm
spreads come from a 20-sample fixed-seed mismatch run of OTA3's block deck
(2.87% common to all units and 3.25% for each unit, 1σ). The kit's ±10%
corners of rppd and cap_cmim are taken as 3σ. The table below gives the
result. The corners' own spread of process, supply and temperature is not
sampled, since the corner rows hold it.

| figure | mean | σ | 0.1% to 99.9% | inside the row |
|---|---|---|---|---|
| f0(n = 1) | 1.0794 MHz | 0.0443 MHz | 0.953 to 1.232 MHz | 100.00% |
| f0(4)/f0(1) | 1.985 | 0.028 | 1.905 to 2.076 | 100.00% |

![Model Monte Carlo, tt](plots/model_mc.png)

## 8. Verification

`signoff run` judges each configuration in signoff/, and only its last line
SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure stands in
signoff/pending. signoff/coaxtune.toml holds the whole filter (kind models)
with every locked row, the project's own slow-ramp rows, the model bench and
the logic and flow benches. signoff/ota3.toml holds OTA3 drawn (kind
analog), with DRC, LVS, extraction and its own two rows.

### 8.1 Band-select logic

rtl/band_select.sv is the thermometer decoder, checked by an Icarus bench
against a reference model at every code and over every ordered pair of
codes. A reset test counts unknown outputs once the select pins are driven.
flow/run.sh runs the kit's stock OpenROAD flow for ihp-sg13g2 and times the
routed result with OpenSTA at the slow and the fast Liberty corner. A 10 ns
virtual clock with input and output delays stands for the demodulator logic,
so that every path is timed, and a slack that is not finite fails.
cells/band_select.spice is written from the routed netlist by
flow/netlist.py, and signoff's rebuilt check holds it equal to the flow's.
The table below gives the figures of the flow run made while building it.

| figure | slow, 1.08 V 125 °C | fast, 1.32 V −40 °C | limit |
|---|---|---|---|
| logic bench failures, unknowns | 0, 0 | | 0 |
| routing and antenna violations | 0 | | 0 |
| setup slack, 5% derate | 3.363 ns | 3.736 ns | ≥ 0 |
| hold slack, 5% derate | 0.526 ns | 0.276 ns | ≥ 0 |
| en_k to en_kb skew (OpenSTA) | ≤ 67 ps | ≤ 30 ps | |

### 8.2 Planted faults

Each fault is a patch that signoff applies to a copy. Its first lines say
that it is a deliberate test bug. The table below lists the four and the
check that catches each.

| fault | slip | caught by |
|---|---|---|
| cdu_comp_third | the n conveyor's compensation capacitor at a third of its area | row pm (27° at ff_cold) |
| bias_ref_wide | the bias's pMOS reference at twice its width, so that every tail halves and the model's block runs see it | row f0_n1 (0.70 MHz at ss_hot, model 0.70 MHz) |
| ota3_well_short | one unit's z well drawn joined to its vmid well | LVS of signoff/ota3.toml |
| logic_en1_xor | en1 decoded with an exclusive or | row logic_bench (10 failures) |

### 8.3 Mismatch and crossings

The ratio row runs 30 fixed-seed mismatch samples at tt, and the THD row 10
at ff_hot. Outside CI, `make crossings` ran the block benches and the whole
filter's ac, thd and stab once at six crossings of process, supply,
temperature and passives. Every locked row held there. The design notes give
that table.

### 8.4 Open items

The list below gives what is not met, or met with less margin than aimed
at, with its figure. Only the first stands in signoff/pending, since it is
a stretch row of the specification.

1. The 1% supply-ripple stretch is missed in most states, at 1.87% at worst
   (ff_cold, n = 4). The 5% row is met.
2. THD under mismatch meets its row with 0.2 dB to spare (−40.2 dB), short
   of the 3 dB aimed at. Five attempts are in the design notes.
3. The n conveyor's input impedance is over its 3 kΩ budget at 9 MHz
   (4.6 kΩ at ss_hot). The selectivity rows hold with 2.1 dB to spare.
4. The drawn OTA3 lowered f0(1) at tt to 1.079 MHz from the schematic's
   1.101 MHz. C1 and C2 were not retuned for the extraction.
5. The flicker noise of OTA3's mirror (review finding R19) is not changed.
   The noise stretch row is met at 15.2 pA/√Hz at worst.
