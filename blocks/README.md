# blocks

One folder per block: its hand-written netlist (`<block>.spice`), its benches (`tb_*.spice`,
run by `flow/sim.tcl`), later its layout (`<block>.mag`). The spec rows a bench feeds are in
`spec/spec.tsv` (column `bench`).

| block | netlist | benches | spec rows / checks |
|---|---|---|---|
| gates | `gates/gates.spice` (inv, inv_x4, nand2, nor2, tgate) | (through the blocks that use them) | |
| ring_cell | `ring_cell/ring_cell.spice` (AOI22 per half + cross-coupled pair) | `tb_ring_tau` (8-cell ring with stand-in loads, hand analysis) | hand analysis sec. 1 |
| start_conv | `start_conv/start_conv.spice` (START -> in2p/in2n/s/sn/rst) | (through coarse) | |
| phase_flop | `phase_flop/phase_flop.spice` (StrongARM + SR latch on a phase pair) | `tb_flop_window` (decision instant, 0/1 skew, metastability window) | decision instant feeds `tb_coarse_t1` |
| cnt_flop | `cnt_flop/cnt_flop.spice` (static D flop, async reset), `cnt_flop/lap_counter.spice` (11-bit ripple) | `tb_coarse_range` (count at the lap rate, wrap at 2048) | Range |
| coarse | `coarse/coarse.spice` (the coarse stage), `coarse/coarse_inc.spice` (its netlists) | `tb_coarse_tau` (16 phase delays, spread, first lap, current; MC), `tb_coarse_t1` (T1 transfer, decoded by `coarse_t1.tcl` with `flow/lib/decode.tcl`) | Coarse tau, phase spread, first-lap excess, ring current; T1 assertions |
| vcdl_cell | `vcdl_cell/vcdl_cell.spice` (current-starved stage, size s=4) | (through fine_line) | |
| fine_latch | `fine_latch/fine_latch.spice` (StrongARM out-vs-x + SR latch, size s=4) | (through fine_line) | |
| fine_line | `fine_line/fine_line.spice` (16 cells with 1..16 unit caps, 16 latches, x64 drivers), `fine_line/fine_inc.spice` | `tb_fine_dnl` (code density, decoded by `fine_dnl.tcl`; nominal corners and 20-draw MC) | Fine divisions k, Fine DNL, Fine INL |
| dll | `dll/*.spice` DRAFT: ring oscillator, replica path, PFD, charge pump | none yet | DLL lock, DLL residual, fine LSB (PENDING) |

Characterisation primitives behind the hand analysis (VCDL sizing, latch offset, A_VT) are
in `../char/`.
