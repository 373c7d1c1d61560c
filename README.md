# emery-trace

emery-trace is a library of time-enclosed logic (TEL) cells for the IHP SG13G2
process. A TEL pair discharges while CLK is low. When CLK rises, the asserted
rail rises first and its partner follows a time delta later, so the supply
current of a gate depends on the data only inside that window. Every cell is
drawn by the Python package `tel` with gdstk from one table of the kit's rule
values (`tech/sg13g2_rules.toml`) and judged by the kit's own decks through
`signoff`.

## Running it

On a fresh machine, from the project's root:

```
python3 -m pip install -r requirements.txt && make
make check
```

The first command installs the Python packages and builds every cell's GDS,
LEF and Verilog model and the routed S-box block into `build/`. The second
characterises the extracted cells at typ and slow (`make characterise`),
runs the tests (the block's function test among them), the TEL_INV sizing
testbench (`make sizing`, which checks its own measurements against closed
forms first) and then `signoff run signoff/tel.toml` over the whole library
and the block, whose `railtime` bench is the delta study's rail-timing pass.
It ends with `make delta-cone`, a transistor-level run of the fan-in cone of
the TEL_DFFR input that the pass finds worst. `bash .ci/run` does both,
installs what is missing, prints `signoff/pending` and the time of each
stage. `make delta` writes the delta study's report (`build/delta/report.md`)
and `make delta-block` simulates the whole block at both corners on the
pass's figures of the last `signoff run` (after `make delta` alone, give it
`--railtime 'build/signoff/tel.sim.railtime/spec/railtime/{corner}/railtime.json'`);
neither runs in CI.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with gdstk, numpy and pytest | generator, LEF writer, dual-rail mapper, rail-timing pass, tests |
| IHP SG13G2 under `$PDK_ROOT` | rule deck values, models, kit cells for abutment |
| `signoff` | the project's sign-off: KLayout DRC, Magic and Netgen LVS, extraction, LEF, originality, abutment, logic, rebuilt views, faults |
| ngspice 45 | the characteriser, the cells' testbenches, and `signoff`'s simulations |
| Yosys | maps the S-box RTL to AND, OR and NOT for the dual-rail mapper |
| Icarus Verilog | function test of the TEL core over all 4096 vectors |
| OpenROAD | places and routes the block, builds its clock tree, extracts its parasitics and reports the CLK arrivals with OpenSTA |
| KLayout | merges the routed block with the cells' GDS; run by `signoff` for DRC |
| Magic, Netgen | run by `signoff` |

`signoff` is a tool the project needs and does not ship. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on `signoff/pending`, which still holds rows, so the library
is not signed off yet.

## Cells

| cell | function (CLK high) | size | area | against the kit |
|---|---|---|---|---|
| TEL_INV | Y = CLK & A_N, Y_N = CLK & A | 7 sites, 3.36 by 7.56 um | 25.40 um2 | 4.67 times sg13g2_inv_1 (5.44 um2), budget 6 times |
| TEL_AND2 | Y = CLK & A & B, Y_N = CLK & (A_N \| B_N) | 8 sites, 3.84 by 7.56 um | 29.03 um2 | 1.60 times sg13g2_and2_1 plus sg13g2_or2_1 (18.14 um2), budget 2.5 times |
| SR2TEL_X1 | Y = Y_N = CLK; the rail that D selects rises first, the other after the cell's delay stage | 15 sites, 7.20 by 7.56 um | 54.43 um2 | no kit counterpart |
| TEL_DFFR | Q = Q_N = CLK; the rail of the stored bit rises first, the other after the cell's delay stage. The first rail of (D, D_N) to rise while CLK is high is stored when CLK falls, and RESET_B low for at least its minimum pulse stores 0 | 36 sites, 17.28 by 7.56 um | 130.64 um2 | 2.48 times sg13g2_dfrbp_1 (52.62 um2), budget 2.5 times |

The areas are the figures TEL_INV.area_um2, TEL_AND2.area_um2,
SR2TEL_X1.area_um2 and TEL_DFFR.area_um2 of `signoff run signoff/tel.toml`
on 2026-12-21 (build/signoff/tel/report.json). The circuits, sizes and
layouts are in `doc/tel_inv.rst`, `doc/tel_and2.rst`, `doc/sr2tel_x1.rst`
and `doc/tel_dffr.rst`, the double-height template in
`doc/cell_template.rst`.

The rail delays of the extracted TEL_AND2 at the slow corner
(slow_1p08V_125C, 50 ps input edges, 5 fF a rail) come from `make
and2-rails` (`benches/tel_and2_rails.sp`) on 2026-12-20.

| arc, side input settled | true rail (ps) | false rail (ps) |
|---|---|---|
| A to Y, against A_N to Y_N | 169.7 | 176.3 |
| B to Y, against B_N to Y_N | 175.1 | 175.6 |
| both inputs together | 184.4 | 124.8 |

With the side input settled the two rails lie within 7 ps of each other.
When both input pairs arrive together, as they do in a depth-balanced block,
the true rail is 59.6 ps slower than the false rail, so an AND whose output
is 1 (or an OR whose output is 0) passes on a delta about 60 ps shorter. The
delta study still has to add this loss up along the block's paths.

The order bench (`benches/order.sp` with its post script `tel/order.py`,
described in `doc/order_bench.rst`) runs inside `signoff run` on the
extracted cells at both corners and over 30 mismatch samples. It counts
wrong rail orders and measures the least margin, the delta shrink and the
charge per cycle. `make order-check` then compares one point of it with a
second simulation written apart (`tel/order_check.py`). Two more benches of
`signoff run` hold TEL_DFFR's views to both stored bits. `dffr_fall`
compares its fall arcs with the Liberty (row `dffr_fall_outside`), and
`make dffr-fall-check` simulates one of its points again.
`dffr_first_rail` runs the Verilog model in Icarus and compares the first
rail of each launch with the stored bit (row `dffr_model_first_rail`).

## Timing and charge

The delays below are read from the committed Liberty (`make characterise`,
`python -m tel.characterise`, on 2026-12-21) and from the kit's typical
Liberty, both at a 50 ps input transition (20 to 80%) and 5 fF, where the
kit's figures are interpolated between its table points
(`tel.specify.kit_delays`). The method is in `doc/characterisation.rst`.
A TEL output rises during evaluation and falls at discharge, so its data
arcs have a rise delay only. The charge per cycle of a TEL cell comes from
the order bench of the same `signoff run` (3 ns clock, 50 ps edges, 5 fF
on each rail, both rails switching every cycle). That of a kit cell is
computed from the kit's internal energy tables for one rise and one fall
of the output (`tel.specify.kit_cycle_charge`).

| cell | arc | typ delay (ps) | slow delay (ps) | charge per cycle, typ (fC) |
|---|---|---|---|---|
| TEL_INV | A_N to Y, rise | 113.0 | 172.4 | 35.13 for either value |
| TEL_INV | CLK to Y, rise / fall | 117.7 / 88.3 | 181.6 / 131.0 | |
| sg13g2_inv_1 | A to Y, rise / fall | 41.5 / 39.0 | | 8.63 |
| TEL_AND2 | A to Y, B to Y, rise | 115.7, 121.4 | 176.9, 186.6 | 40.08 to 40.38 over the four values |
| TEL_AND2 | A_N to Y_N, B_N to Y_N, rise | 118.7, 118.3 | 182.2, 181.6 | |
| TEL_AND2 | CLK to Y, rise / fall | 126.3 / 99.5 | 195.6 / 148.2 | |
| sg13g2_and2_1 | A to X, B to X, rise | 91.6, 95.7 | | 16.07 (A), 17.39 (B) |
| sg13g2_and2_1 | A to X, B to X, fall | 80.0, 86.1 | | |
| SR2TEL_X1 | CLK to asserted rail (Y when D, Y_N when !D), rise | 119.7, 118.3 | 185.4, 182.8 | 53.0 (D = 1), 52.5 (D = 0) |
| SR2TEL_X1 | CLK to late rail (Y_N when D, Y when !D), rise | 425.3, 423.5 | 700.9, 697.9 | |
| TEL_DFFR | CLK to asserted rail (Q when IQ, Q_N when !IQ), rise | 120.8, 121.3 | 187.4, 188.3 | 96.47 (1 repeated), 96.49 (0 repeated), 96.54 (1 then 0), 96.33 (0 then 1) |
| TEL_DFFR | CLK to late rail (Q_N when IQ, Q when !IQ), rise | 415.0, 413.2 | 679.5, 676.4 | |
| TEL_DFFR | CLK to Q, CLK to Q_N, fall, with the rail's own bit stored | 94.3, 93.7 | 140.6, 139.8 | |
| TEL_DFFR | CLK to Q, CLK to Q_N, fall, with the other bit stored | 94.2, 93.7 | 140.6, 139.8 | |
| sg13g2_dfrbp_1 | CLK to Q, rise / fall | 215.6 / 196.7 | | 61.48 |

SR2TEL_X1's delta, the late rail less the asserted one, is 307.3 ps at typ
and 516.6 ps at slow for D = 1 in the order bench (306.9 and 516.6 ps for
D = 0), within 95 to 115% of the first estimate of 300 and 500 ps. Its
Liberty gives D a setup of -41.4 ps (rising) and -39.9 ps (falling) and a
hold of 257.1 and 230.1 ps at typ, at 0.02 ns on D and CLK, so D may change
just after the CLK rise and must then stay for most of delta.

TEL_DFFR's delta is 294.8 ps (1 stored) and 292.4 ps (0 stored) at typ and
492.7 and 488.7 ps at slow in the order bench, 97 to 99% of the estimate.
Its Liberty names the stored bit as the internal node IQ of a state table
and gives each CLK arc twice, when IQ and when !IQ, so each output has its
asserted-rail and its late-rail delay, and the Verilog model takes them as
state-dependent path delays (see `doc/tel_dffr.rst`). The order bench, with
50 ps full-swing edges, times the asserted rail at 113.3 and 113.9 ps at
typ. The Liberty gives D and D_N a setup against the CLK
fall of 116.6 and 116.6 ps at typ (193.0 and 191.5 ps at slow), a hold of
-207.0 and -204.0 ps (-341.8 and -338.8 ps), RESET_B a recovery of 118.2 ps
and a removal of -86.9 ps (209.4 and -152.9 ps), all at 0.02 ns on both
pins, CLK a minimum high pulse of 534.7 ps (895.6 ps) and RESET_B a minimum
low pulse of 154.9 ps (242.3 ps), both at 0.02 ns. These hold after a CLK
low phase of at least 2 ns, the block's. The
arbiter stores the first rail from a separation of 1.41 ps at typ and
2.34 ps at slow (D first, the wider direction), and at most 6.1 ps over
30 mismatch samples at typ. The kit's sg13g2_dfrbp_1 is compared here by
its clock-to-output delay and its charge for one rise and one fall of Q.
A TEL_DFFR draws nearly the same charge in every cycle, whether the bit it
captures repeats the one it launches or not. In the order bench's cycle at
typ it draws 96.49 and 96.47 fC when the bit repeats (0 and 1) and 96.33
and 96.54 fC when it changes (0 then 1, 1 then 0), 0.22 fC apart, within
the bound of 0.40 fC that the row `order_charge_classes_tel_dffr` sets
(85.99 to 86.28 fC, 0.29 fC apart, at slow; `signoff sim signoff/tel.toml
order`, 2026-12-21). That is 1.57 times the kit flip-flop's charge. The
cell loads CLK with 14.3 fF against the kit flip-flop's 2.8 fF.

The rails testbench of TEL_AND2 above drives 50 ps full-swing edges, which
are faster than a 50 ps transition from 20 to 80%, so its delays are 7 to
12 ps shorter than the Liberty's.

## Block

The S-box block (the key XOR and S-box 1 of DES, six bits E and six key
bits K) is mapped onto TEL_AND2 and TEL_INV by `python -m tel.block`, which
also puts a kit latch (open while CLK is low) and an SR2TEL_X1 on each
single-rail input and a TEL_DFFR on each output pair in the block's top. The
block is placed and routed by OpenROAD, with a clock tree of kit buffers,
and judged by the routed check of `signoff`. Its design is in
`doc/block.rst`. The figures come from `make block` on 2026-12-21
(build/block/mapping.txt, build/block/6_final.txt and build/block/clock.txt)
and from the rail-timing pass of `signoff run signoff/tel.toml` on the same
day, both with the 36-site TEL_DFFR.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| cells | 159 TEL_AND2, 102 TEL_INV (depth-balancing buffers), 12 SR2TEL_X1, 4 TEL_DFFR, 12 sg13g2_dllrq_1, 1 sg13g2_tiehi | |
| clock tree | 30 kit buffers (sg13g2_buf_16, sg13g2_buf_8) and 24 dummy loads on 289 sinks | |
| depth | 12 levels of TEL_AND2 | |
| largest fanout | 6, the mapper's limit | |
| core | 132.48 by 136.08 um, 18028 um2 | |
| utilisation | 0.552 (9945 um2 of cells, fill aside) | |
| routed wire | 15078 um on Metal2 to Metal4 | |
| clock (block/sbox.sdc) | 6 ns, high for 4 ns | 6 ns, high for 4 ns |
| CLK insertion delay at the TEL cells | 0.243 to 0.266 ns | 0.376 to 0.398 ns |
| skew at the TEL cells | 22.7 ps | 22.0 ps |
| delta launched by SR2TEL_X1 at its routed load, least | 299.5 ps | 505.0 ps |
| least delta at a TEL_DFFR input, over all 4096 vectors | -133.4 ps (wrong order) | -184.7 ps (wrong order) |
| wrong orders at the TEL_DFFR inputs, of 16384 | 3552 | 2599 |
| completion slack, late rails / TEL_DFFR setup | 2214 / 1911 ps | 1094 / 662 ps |

At today's delta the block does not keep its rail order: pairs of equal
depth reach some gates several hundred picoseconds apart, and delta shrinks
by 433 ps (typ) and 690 ps (slow) before it reaches the flip-flops. The
block's separation, loss and order rows fail and stand on the pending list,
and delta is not set yet. The delta study gives the worst vector and path
and what delta the block needs, from its runs on the block with the 32-site
TEL_DFFR.

## Repository

| path | holds |
|---|---|
| tech/ | the rule table and the template values |
| tel/ | the generator: rules, primitives, template, cells, views |
| cells/ | one definition a cell (pins, directions, functions, and for a flip-flop its storage) and the CDL schematics, written apart from the layout |
| lef/ | generated LEF (TelSite and one file a cell), held to a fresh build |
| lib/ | Liberty at typ_1p20V_25C and slow_1p08V_125C, generated by the characteriser |
| verilog/ | behavioural models from the definitions, with specify delays from the typical Liberty |
| block/ | S-box RTL and the S1 table of the standard, OpenROAD scripts (place and route, clock report), SDC, GDS merge |
| benches/ | SPICE decks and the Icarus testbench of TEL_DFFR's model |
| signoff/ | tel.toml, the locked tel.limits.toml, pending |
| doc/ | template, cells, block, design review; doc/pins is generated |
| tests/ | pytest, tests/cases (own inputs), tests/fixtures (taken from elsewhere), tests/faults (planted faults for signoff) |

`make views` copies a fresh build of the LEF, the Liberty, the Verilog
models and the documents' pin tables into `lef/`, `lib/`, `verilog/` and
`doc/pins/`, where the rebuilt check of `signoff` compares them with the
build.
