# Discovered arcs of sky130_fd_sc_hdll against its shipped Liberty

This report is written by `bin/mazarc arcs`, which reads the netlists $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice and $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl and the shipped Liberty $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz.

Every discovered arc is compared as a timing group per state with its when, and a default group without when that carries the timing_sense of the arc. A shipped when matches the state whose when has the same truth table over the cell's inputs. A timing_type matches once a `_rise` or `_fall` suffix is dropped, and the suffix is still listed as a difference.

## Functions

| cell | pin | function | three_state | derived by | shipped function | shipped three_state | equal by truth table |
|---|---|---|---|---|---|---|---|
| o2bb2ai_1 | Y | (A1_N&A2_N) \| (!B1&!B2) | none | series parallel | (!B1&!B2) \| (A1_N&A2_N) | none | yes |
| mux2i_1 | Y | (!A0&!S) \| (!A1&S) | none | series parallel | (!A0&!S) \| (!A1&S) | none | yes |
| xnor2_1 | Y | (A&B) \| (!A&!B) | none | series parallel | (!A&!B) \| (A&B) | none | yes |
| nand3b_4 | Y | A_N \| !B \| !C | none | series parallel | (A_N) \| (!B) \| (!C) | none | yes |
| einvp_1 | Z | !A | !TE | series parallel | (!A) | (TE') | yes |
| inv_8 | Y | !A | none | series parallel | (!A) | none | yes |

6 cells were compared, and 0 outputs differ from the shipped file.

## Differences from sky130_fd_sc_hdll

| cell | arc | timing_type | when | discovered | shipped | difference |
|---|---|---|---|---|---|---|
| o2bb2ai_1 | A1_N to Y | combinational | none | positive_unate | none | no shipped group without when |
| o2bb2ai_1 | A2_N to Y | combinational | none | positive_unate | none | no shipped group without when |
| o2bb2ai_1 | B1 to Y | combinational | none | negative_unate | none | no shipped group without when |
| o2bb2ai_1 | B2 to Y | combinational | none | negative_unate | none | no shipped group without when |
| mux2i_1 | A0 to Y | combinational | none | negative_unate | none | no shipped group without when |
| mux2i_1 | A1 to Y | combinational | none | negative_unate | none | no shipped group without when |
| mux2i_1 | S to Y | combinational | none | non_unate | none | no shipped group without when |
| xnor2_1 | A to Y | combinational | none | non_unate | none | no shipped group without when |
| xnor2_1 | B to Y | combinational | none | non_unate | none | no shipped group without when |
| nand3b_4 | A_N to Y | combinational | none | positive_unate | none | no shipped group without when |
| nand3b_4 | B to Y | combinational | none | negative_unate | none | no shipped group without when |
| nand3b_4 | C to Y | combinational | none | negative_unate | none | no shipped group without when |
| einvp_1 | A to Z | combinational | none | negative_unate | none | no shipped group without when |
| einvp_1 | TE to Z | three_state_enable | !A | three_state_enable | three_state_enable_rise | the shipped timing_type carries the suffix _rise |
| einvp_1 | TE to Z | three_state_enable | A | three_state_enable | three_state_enable_fall | the shipped timing_type carries the suffix _fall |
| einvp_1 | TE to Z | three_state_enable | none | positive_unate | none | no shipped group without when |
| einvp_1 | TE to Z | three_state_disable | !A | three_state_disable | three_state_disable_fall | the shipped timing_type carries the suffix _fall |
| einvp_1 | TE to Z | three_state_disable | A | three_state_disable | three_state_disable_rise | the shipped timing_type carries the suffix _rise |
| einvp_1 | TE to Z | three_state_disable | none | negative_unate | none | no shipped group without when |

| cell | differences |
|---|---|
| o2bb2ai_1 | 4 |
| mux2i_1 | 3 |
| xnor2_1 | 2 |
| nand3b_4 | 3 |
| einvp_1 | 7 |
| inv_8 | 0 |
| total | 19 |

## hd against hdll

The discovered arcs of hd and hdll agree for every cell in related_pin, timing_type and timing_sense, and in the when and sense of every state. There is no twin difference.

## Written Liberty

The written Liberty build/liberty/mazarc_hdll__tt_025C_1v80.lib (library mazarc_hdll__tt_025C_1v80) is compared with the derived arcs and with sky130_fd_sc_hdll. It must hold a default group without when for every derived arc, and a group per state with its when where a combinational arc has several states. A three-state arc and an arc of one state are written as their default group alone. The written groups are compared with the shipped file in the same way as the derived arcs above.

### Written against the derived arcs

The written Liberty holds exactly the groups of the derived arcs.

### Written against sky130_fd_sc_hdll

| cell | arc | timing_type | when | written | shipped | difference |
|---|---|---|---|---|---|---|
| o2bb2ai_1 | A1_N to Y | combinational | none | positive_unate | none | no shipped group without when |
| o2bb2ai_1 | A2_N to Y | combinational | none | positive_unate | none | no shipped group without when |
| o2bb2ai_1 | B1 to Y | combinational | none | negative_unate | none | no shipped group without when |
| o2bb2ai_1 | B2 to Y | combinational | none | negative_unate | none | no shipped group without when |
| mux2i_1 | A0 to Y | combinational | none | negative_unate | none | no shipped group without when |
| mux2i_1 | A1 to Y | combinational | none | negative_unate | none | no shipped group without when |
| mux2i_1 | S to Y | combinational | none | non_unate | none | no shipped group without when |
| xnor2_1 | A to Y | combinational | none | non_unate | none | no shipped group without when |
| xnor2_1 | B to Y | combinational | none | non_unate | none | no shipped group without when |
| nand3b_4 | A_N to Y | combinational | none | positive_unate | none | no shipped group without when |
| nand3b_4 | A_N to Y | combinational | (B&C) | none | positive_unate | no written state of this timing_type has this when |
| nand3b_4 | B to Y | combinational | none | negative_unate | none | no shipped group without when |
| nand3b_4 | B to Y | combinational | (!A_N&C) | none | negative_unate | no written state of this timing_type has this when |
| nand3b_4 | C to Y | combinational | none | negative_unate | none | no shipped group without when |
| nand3b_4 | C to Y | combinational | (!A_N&B) | none | negative_unate | no written state of this timing_type has this when |
| einvp_1 | A to Z | combinational | none | negative_unate | none | no shipped group without when |
| einvp_1 | A to Z | combinational | (TE) | none | negative_unate | no written state of this timing_type has this when |
| einvp_1 | TE to Z | three_state_enable | none | positive_unate | none | no shipped group without when |
| einvp_1 | TE to Z | three_state_disable | none | negative_unate | none | no shipped group without when |
| einvp_1 | TE to Z | three_state_enable_rise | (!A) | none | positive_unate | no written state of this timing_type has this when |
| einvp_1 | TE to Z | three_state_enable_fall | (A) | none | positive_unate | no written state of this timing_type has this when |
| einvp_1 | TE to Z | three_state_disable_rise | (A) | none | negative_unate | no written state of this timing_type has this when |
| einvp_1 | TE to Z | three_state_disable_fall | (!A) | none | negative_unate | no written state of this timing_type has this when |

| cell | against the derived arcs | against sky130_fd_sc_hdll |
|---|---|---|
| o2bb2ai_1 | 0 | 4 |
| mux2i_1 | 0 | 3 |
| xnor2_1 | 0 | 2 |
| nand3b_4 | 0 | 6 |
| einvp_1 | 0 | 8 |
| inv_8 | 0 | 0 |
| total | 0 | 23 |
