# Twins of the working set

This report is written by `bin/mazarc twins`, which reads the sky130_fd_sc_hd netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice and the sky130_fd_sc_hdll netlist $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl.

| cell | sky130_fd_sc_hd | sky130_fd_sc_hdll |
|---|---|---|
| o2bb2ai_1 | present | present |
| mux2i_1 | present | present |
| xnor2_1 | present | present |
| nand3b_4 | present | present |
| einvp_1 | present | present |
| inv_8 | present | present |

No cell of the working set is missing from either library.
