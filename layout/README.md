# Layout

layout/fib_dac.py, layout/sampler.py, layout/comparator.py and layout/cm_gen.py draw the four analog blocks with gdstk and write build/gds/fib_dac.gds, build/gds/sampler.gds, build/gds/comparator.gds and build/gds/cm_gen.gds (`make layout`). They share only layout/primitives.py, which holds the kit's layers, vias, one contacted MOS device, a device of several gates on one diffusion, a tap, a row of devices with its taps and implants, a MIM unit and a res_high_po segment with its implants. All are flat cells of kit devices: sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po. GDS is never committed.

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

| Figure | Value | Command |
|---|---|---|
| Size | 114.9 um x 44.1 um (4923 um2 with the spine) | `signoff run signoff/sampler.toml` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/sampler.toml` |
| LVS | match | `signoff run signoff/sampler.toml` |

## cm_gen

The main divider is 16 res_high_po segments of w=0.35 um and l=125 um in one row at a pitch of 0.83 um. Upper and lower segments alternate, so both legs share one centroid, and each segment turns back on its neighbour of the same leg. A dummy segment of the same size, tied to vss at both ends, closes the row at each end. The precharge divider stands to the right as two segments of w=1.41 um between two dummies. Its lower segment is drawn 0.05 um longer than the upper one on purpose, because that matches the precharge level to the main one (circuits/cm_gen.sp gives the reason). The segment geometry follows the kit's own generator, and the contact heads add nothing to l in the extracted netlist.

Above the resistors are two device rows: the precharge switches (the 60 um top switch as twelve fingers and the 40 um foot switch as ten, in chunks of five or six with their taps), then the control gates, the pass gate and the main switches. Each row joins its nets on packed met2 tracks. Nets shared between the bands join on a met3 spine at the right of the rows, where pd, pre, doze and vdd are labelled at the top edge. vcm and vss are labelled at the bottom edge, which faces fib_dac's reset row.

The decoupler is 40 whole MIM units (8 um x 8 um) in a 4 x 10 array at the right of the spine. Their bottom plates lie on one met3 sheet that joins the vss spine line, which stands 1.6 um clear of the other lines to keep the MIM bottom-plate spacing. Their top plates are joined on met4 and reach the vcm line by a met4 bar along the bottom edge.

| Figure | Value | Command |
|---|---|---|
| Size | 107.5 um x 161.6 um (17288 um2) | `signoff run signoff/cm_gen.toml` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/cm_gen.toml` |
| LVS | match | `signoff run signoff/cm_gen.toml` |

## comparator

The comparator is five rows stacked from the input edge: the input pair and tail, the cross-coupled pair, the reset PMOS, the SR latch and the clock buffer. The input ports inp and inn enter on met3 at the bottom edge, which faces the summing-node ports of fib_dac, and outp, outn and clkc leave on met3 at the top edge. Every row except the clock buffer is symmetric about the vertical axis, and the clock spine and the tail run on that axis.

Each input device is four fingers of 10 um by 1.33 um. The fingers sit in pairs on shared diffusions, one finger of each device around a tail column, and run ABBA left of the tail and BAAB right of it, so the two devices share a centroid. A dummy finger tied to vss closes each end, and a substrate tap strip runs below the row. The cross-coupled pair, the reset PMOS and the NAND gates are drawn once for the P half, left of the axis, and mirrored for the N half.

The right half is the mirror of the left with P and N exchanged, wiring included. A bus level of a P/N net holds that net left of the axis and its partner right of it, and each of these nets has a met3 spine on each side, placed as the mirror of its partner's. A joiner between two vss or vdd shields ties the two spines of a net. The P and N nets of the extracted block therefore carry the same capacitance within 0.05 fF (drains 15.5 fF, latch nodes 15.7 fF, inputs 15.8 fF of wiring). vss and vdd shields run between the partner buses of the drains and of the latch nodes, and no two partner spines lie side by side, which keeps the coupling between the latch nodes at 3.1 fF. The sizes are constants at the head of layout/comparator.py and must follow circuits/comparator.sp, which LVS checks.

| Figure | Value | Command |
|---|---|---|
| Size | 30.6 um x 61.1 um (1891 um2) | `signoff run signoff/comparator.toml` |
| DRC, KLayout and Magic full rules | no error | `signoff run signoff/comparator.toml` |
| LVS | match | `signoff run signoff/comparator.toml` |
| Offset with no mismatch, extracted | 0.012 mV at tt, 0.052 mV at ss_cold, 0.022 mV at ff_hot | `signoff run signoff/comparator.toml` |
| Decision time, extracted | 3.53 ns at tt, 8.11 ns at ss_cold, 2.29 ns at ff_hot | `signoff run signoff/comparator.toml` |

The offset row reads the comp_offset ramp on the extracted block without mismatch, so it holds only the imbalance of the layout. Its step of 0.05 mV a clock sets the resolution.

## Pictures

fib_dac.png, sampler.png, comparator.png and cm_gen.png are generated by layout/plot.py with KLayout's Python and the kit's layer properties (`$PYTHON_EXE layout/plot.py` after `make layout`), and each carries that statement in a text line of its metadata.
