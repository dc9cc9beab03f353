# Layout

layout/fib_dac.py, layout/sampler.py, layout/comparator.py and layout/cm_gen.py draw the four analog blocks with gdstk and write build/gds/fib_dac.gds, build/gds/sampler.gds, build/gds/comparator.gds and build/gds/cm_gen.gds, and layout/fibsar_core.py places them and draws the routes between them in build/gds/fibsar_core.gds (`make layout`). They share only layout/primitives.py, which holds the kit's layers, vias, one contacted MOS device, a device of several gates on one diffusion, a tap, a row of devices with its taps and implants, a MIM unit, a res_high_po segment with its implants and a p+ substrate guard ring. All are flat cells of kit devices: sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po. GDS is never committed.

## fib_dac

The unit array holds 13 columns, one for each ladder node from o6 on the left to e6 and the even termination on the right. Each column holds the node's two shunt halves, the two units of the capacitor whose bottom plate is the node (coupling, series or termination capacitor), and the compensation piece of that capacitor for each side. Every column holds the P and the N ladder. The rows run p n n p in the shunt band and n p p n in the group band, so the P and N units of each capacitor share a centroid and see the same neighbours. A ring of dummy units, tied to vss with both plates, surrounds the array, and the shunt rows of the termination column are dummies too.

Each column has a channel on its outer side with nine met2 tracks: the P node, the N node and their three vss shields at a pitch of 1.6 um, and the four bottom-plate drive lines. Units reach the tracks with met3 tabs from their bottom plates and met4 tabs from their top plates. The summing nodes topp and topn run in the centre channel between o1 and e1 and touch top plates only. The drive lines run down out of the array, so they pass only the shunt band.

The reference switches and bit buffers sit in eight rows below the array, each node's four switches below its own column. The 13 reset switches of each side sit in one row above the array. The control and supply nets run along every row on met2 and join on a met3 spine at the right edge, where vdd, vss, vref and vcm are labelled. Every port is labelled on met3 in the top cell: up, dn, trk and rst at the bottom edge, the sampled drive lines bpp7 to bpn0 below the array and topp and topn above it.

| Figure | Value | Command |
|---|---|---|
| Size | 309.0 um x 215.9 um (68068 um2 with the spine) | `signoff run signoff/fib_dac.toml` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/fib_dac.toml` |
| LVS | match | `signoff run signoff/fib_dac.toml` |

## Compensation pieces

Every ladder node carries about 28 fF of wiring to ground, mostly the fringe of its met2 track and of its met3 plates. The compensation pieces are met1 and met2 finger capacitors, 24 fingers at a pitch of 0.28 um, drawn in two rows across the middle of the array. The fingers of the lower node fill the row and those of the upper node hang into it by FINGER_LENGTH (7.4 um, and 3.8 um for the odd coupling), which sets the piece. Every node therefore carries the same fingers. The pieces are wiring, so they exist in the extracted netlist only and have no device in circuits/fib_dac.sp. They follow the node parasitic over every corner, where a MIM piece moves with the MIM and the parasitic does not (doc/failures/ladder_mim_pieces.md).

The node parasitics of the extracted layout and the weights that the pieces give are in doc/ladder_parasitics.md.

## sampler

The sampler is three rows: the trk input inverter and the four gate drivers, then the eight transmission gates of each side. Each inverter and each gate is placed with its own taps, so that no diffusion lies more than 15 um from a tap. The LVT NMOS of a gate is drawn as two fingers and the LVT PMOS as four. Nets shared between rows join on met3 at the right. The sizes are constants at the head of layout/sampler.py (SAMPLER_NMOS, SAMPLER_PMOS and the inverter widths) and must follow circuits/sampler.sp, which LVS checks.

A substrate guard ring tied to vss surrounds the block, because the synthesised logic and its routes are placed beside it. The ring is a p+ tap 0.55 um wide, 0.6 um clear of the outermost shape, with one row of contacts strapped in li and met1, and it joins the vss spine on met1 at each of the three vss buses. It holds no metal above met1, so every port can be reached across it on met2 and above.

| Figure | Value | Command |
|---|---|---|
| Size | 116.7 um x 45.7 um (5330 um2 with the spine and the guard ring) | `signoff run signoff/sampler.toml` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/sampler.toml` |
| LVS | match | `signoff run signoff/sampler.toml` |

## cm_gen

The main divider is 16 res_high_po segments of w=0.35 um and l=125 um in one row at a pitch of 0.83 um. Upper and lower segments alternate, so both legs share one centroid, and each segment turns back on its neighbour of the same leg. A dummy segment of the same size, tied to vss at both ends, closes the row at each end. The precharge divider stands to the right as two segments of w=1.41 um between two dummies. Its lower segment is drawn 0.05 um longer than the upper one on purpose, because that matches the precharge level to the main one (circuits/cm_gen.sp gives the reason). The segment geometry follows the kit's own generator, and the contact heads add nothing to l in the extracted netlist.

Above the resistors are two device rows: the precharge switches (the 60 um top switch as twelve fingers and the 40 um foot switch as ten, in chunks of five or six with their taps), then the control gates, the pass gate and the main switches. Each row joins its nets on packed met2 tracks. Nets shared between the bands join on a met3 spine at the right of the rows, where pd, pre, doze and vdd are labelled at the top edge. vcm and vss are labelled at the bottom edge, which faces fib_dac's reset row.

The decoupler is 40 whole MIM units (8 um x 8 um) in a 4 x 10 array over the precharge segments and the free lower part of the resistor band, next to the spine. Only poly, met1 and met2 run below it, so its met3 sheet meets no other net. The sheet holds the bottom plates and joins the vss spine line, which is the leftmost line and stands 1.6 um clear of the others to keep the MIM bottom-plate spacing. The top plates are joined on met4 and reach the vcm line by a met4 bar along the bottom edge, which crosses the vss line. No met4 lies outside the array and that bar, and nothing is drawn on met5.

| Figure | Value | Command |
|---|---|---|
| Size | 68.7 um x 161.4 um (11084 um2) | `signoff run signoff/cm_gen.toml` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/cm_gen.toml` |
| LVS | match | `signoff run signoff/cm_gen.toml` |

## comparator

The comparator is five rows stacked from the input edge: the input pair and tail, the cross-coupled pair, the reset PMOS, the SR latch and the clock buffer. The input ports inp and inn enter on met3 at the bottom edge, which faces the summing-node ports of fib_dac, and outp, outn and clkc leave on met3 at the top edge. Every row except the clock buffer is symmetric about the vertical axis, and the clock spine and the tail run on that axis.

Each input device is four fingers of 10 um by 1.33 um. The fingers sit in pairs on shared diffusions, one finger of each device around a tail column, and run ABBA left of the tail and BAAB right of it, so the two devices share a centroid. A dummy finger tied to vss closes each end, and a substrate tap strip runs below the row. The cross-coupled pair, the reset PMOS and the NAND gates are drawn once for the P half, left of the axis, and mirrored for the N half.

The right half is the mirror of the left with P and N exchanged, wiring included. A bus level of a P/N net holds that net left of the axis and its partner right of it, and each of these nets has a met3 spine on each side, placed as the mirror of its partner's. A joiner between two vss or vdd shields ties the two spines of a net. The P and N nets of the extracted block therefore carry the same capacitance within 0.05 fF (drains 15.5 fF, latch nodes 15.7 fF, inputs 16.0 fF of wiring). vss and vdd shields run between the partner buses of the drains and of the latch nodes, and no two partner spines lie side by side, which keeps the coupling between the latch nodes at 3.1 fF. The sizes are constants at the head of layout/comparator.py and must follow circuits/comparator.sp, which LVS checks.

A substrate guard ring tied to vss surrounds the block, because the synthesised logic and its routes are placed beside it. The ring is a p+ tap 0.55 um wide, 0.6 um clear of the outermost shape, with one row of contacts strapped in li and met1. It is symmetric about the axis and joins the vss spines through the met1 of the tap strip on both sides. It holds no metal above met1, so the port spines of inp, inn, outp, outn and clkc cross it on met3 and end at the outer edge, where they are labelled.

| Figure | Value | Command |
|---|---|---|
| Size | 33.3 um x 64.1 um (2133 um2) | `signoff run signoff/comparator.toml` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/comparator.toml` |
| LVS | match | `signoff run signoff/comparator.toml` |
| Offset with no mismatch, extracted | 0.004 mV at tt, 0.052 mV at ss_cold, 0.022 mV at ff_hot | `signoff run signoff/comparator.toml` |
| Decision time, extracted | 3.53 ns at tt, 8.11 ns at ss_cold, 2.29 ns at ff_hot | `signoff run signoff/comparator.toml` |

The offset row reads the comp_offset ramp on the extracted block without mismatch, so it holds only the imbalance of the layout. Its step of 0.05 mV a clock sets the resolution.

## fibsar_core

layout/fibsar_core.py places the four drawn blocks as cells and draws only straight routes between them, each a met4 vertical or a met3 horizontal with a via at every turn, and met5 supply straps. It writes build/gds/fibsar_core.gds from the blocks' GDS in the same folder, so it runs after the block scripts (`make layout`). fib_dac sits at the origin. The comparator stands on fib_dac's summing-node ports, mirrored so that its inn and inp face topp and topn in that order, and cm_gen lies on its side to the right of the comparator, with its vcm line over fib_dac's vcm spine. The sampler and the logic's planned outline (195 um x 55 um) sit under fib_dac, below a channel of tracks at a pitch of 0.8 um. doc/floorplan.md gives the placement, the outline and every route with its length and extracted capacitance.

| Route | Drawing |
|---|---|
| topp, topn | a mirrored met4 jog of 7.4 um each from fib_dac's centre channel to the comparator's inputs, inside a vss comb on met4: a bar under the jogs, a line between them, one outside each and a cap over each jog |
| vcm | a straight met4 line from the top of fib_dac's vcm spine to cm_gen's vcm line, between two vss lines |
| bpp0 to bpn7 | from the sampler's stubs up to a channel track, along it and up fib_dac's drive line on met4. Each pair runs on neighbouring tracks with a vss track between pairs. The partners take the ends of their stubs and the landing on fib_dac's line that make them equal in length, and a partner that can't reach the length takes a hop on a track of its own under the channel |
| up, dn, trk, rst | straight down from fib_dac's ports to the logic's pins where the pin faces the port, and through a channel track to the left end of the logic's top edge for the ports over the sampler; trk has a branch to the sampler |
| clkc, cmp | from the comparator's top edge over it, round the left of fib_dac and along the channel to the logic's left end, nested between vss lines at two pitches in the side channel and in the channel, so that neither crosses fib_dac |
| pd, pre, doze | from cm_gen's lower left edge over the comparator, outside clkc and cmp round the left of fib_dac, to the logic's left end |
| vss, vdd, vref | a met4 bus up the left edge, with met5 straps to fib_dac's spine over its switch rows, to the sampler's spine, to the comparator's edges and to cm_gen |

The core's pins facing the logic are met2 stubs at the logic's top edge, one for each logic pin, with a stack of 0.5 um met3 and met4 pads. vdd, vss and vref are labelled at the foot of the bus, and vinp and vinn at the sampler's left edge. topp, topn, vcm and every bottom-plate net are labelled in the top cell too, so that a bench can probe them under a planted fault. The script prints the length of every pair route; every bottom-plate pair agrees within 0.8 %, and tests/test_core_layout.py checks 2 %, that no control or clock route comes within 1.5 um of the summing nodes or vcm, and that clkc and cmp stay off fib_dac.

The comparator and the sampler each have a p+ guard ring tied to vss, 0.55 um wide and 0.6 um clear of the block's outermost shape, strapped on li and met1 only so that every port crosses it on met2 or met3.

| Figure | Value | Command |
|---|---|---|
| Size with the logic's outline | 345.3 um x 389.3 um (0.1344 mm2) | `make floorplan` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/fibsar_core.toml` |
| LVS | match | `signoff run signoff/fibsar_core.toml` |
| Extraction of the flat core, with its LVS match | 3 s (pex in the 8-core CI run of da9b1d5), 6 s wall for `signoff extract` by hand | `signoff run signoff/fibsar_core.toml` |

## fibsar

layout/fibsar.py places fibsar_core at the origin and the logic's routed GDS from the flow (build/macro_flow, `make macro`) with its top edge against the core's logic-facing pins, and draws the macro's pins on the boundary: vinp and vinn on met2 and pd on met3 at the left edge, vccd on met5 at the right edge from the logic's own supply stripe, and vdda, vss and vref at the foot of the core's bus. A met5 strap joins the logic's ground stripe to the core's vss bus over the sampler. The logic's pins at its bottom edge are the macro's own. doc/macro.md gives the pins, the checks and the rows.

The flow draws the logic's pins on the pin purpose only, so the script draws them again as metal, which joins the core's pins to the logic's routes where they abut (failure note Logic pins left open in the macro's extraction).

| Figure | Value | Command |
|---|---|---|
| Size | 345.5 um x 389.4 um (134528 um2) | `signoff run signoff/fibsar_macro.toml` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/fibsar_macro.toml` |
| LVS against the core and the logic's routed netlist | match | `signoff run signoff/fibsar_macro.toml` |
| LEF, pins and obstructions | checked | `signoff run signoff/fibsar_macro.toml` |

## Pictures

fib_dac.png, sampler.png, comparator.png, cm_gen.png, fibsar_core.png and fibsar.png are generated by layout/plot.py with KLayout's Python and the kit's layer properties (`$PYTHON_EXE layout/plot.py` after `make layout`), and each carries that statement in a text line of its metadata.
