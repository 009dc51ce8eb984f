# Ring schematic with overlapping wire loads

On the branch of the third mux, the schematic added four wire loads for the reference branch's nodes (mi_c, mi_nd, mi_ns and mi_nm) at the same places as the window's loads (wr_n, selh_b, p5r and p5_n). xschem joined each pair of labels at one pin, so the netlist put the four new capacitors on the window's nodes and none on the reference branch's, and it ended with status 10. The run folders of that build kept their netlists, but `make netlists` in a clean clone stopped at the ring. The schematic also carried 24 label names twice in the ring and 10 in the divider.

On that branch the four loads were moved to a row of their own with their own labels and every label name was made unique, after which xschem's log reported no error for any cell. The change moves 0.15 fF from each window node to a reference-branch node.
