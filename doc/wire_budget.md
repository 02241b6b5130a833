# Wire budget of the drawn core

The core's leaves are drawn next: the replica column from the data column's own cells, and one row driver for each port in the bitcell's row pitch. Before they are, every wire that the drawing adds to the read path is budgeted at ss_cold and ff_hot from the macro floorplan of the plan: the 16 data columns at 4.6 um with the replica column beside them, the read row drivers beyond the replica, the write row drivers at the other end, and the logic block with the predecoders and both ports' timing below the core.

We budget each wire from its drawn length and layer:

- its resistance, from the kit's sheet resistance of res_generic on that layer at the corner's resistance corner (high at ss_cold, low at ff_hot);
- its capacitance, at the 0.15 fF/um that the schematic levels use, less what they already give it;
- the delay that its driver adds for that capacitance, from the slope of the driver's delay over load in the kit's Liberty at the nearest corner (ss_n40C_1v60 and ff_100C_1v95), the larger of rise and fall;
- the wire's own delay to its far end, R times half its capacitance plus the far load.

The far loads come from the drawn column where it holds them (2.88 fF of read wordline a column, 2.51 fF of sae and 1.99 fF of rpre_b, model bench at tt) and from the Liberty pin capacitances elsewhere. A wire on the data path delays the latest bitline crossing, so the guard at the default code loses it. A wire on the replica's path or on sae delays sae, so the guard and read access gain it. rpre_b releases the precharge of the data and replica columns alike, ahead of the wordline, so it uses that slack and moves neither.

The table is typed out by `python3 scripts/wire_budget.py`:

| wire | path | layer | length (um) | C drawn (fF) | C added (fF) | driver | R ss_cold, ff_hot (ohm) | driver delay ss_cold, ff_hot (ps) | wire R times C ss_cold, ff_hot (ps) |
|---|---|---|---|---|---|---|---|---|---|
| predecoded line, read port | data | m2 | 80.9 | 12.1 | +5.1 | inv_4 | 82.6, 60.7 | +20.5, +6.3 | 1.86, 1.49 |
| replica's copy of a predecoded line | replica | m2 | 80.9 | 12.1 | +5.1 | inv_4 | 82.6, 60.7 | +20.5, +6.3 | 1.86, 1.49 |
| read wordline, across the replica and 16 columns | data | m3 | 78.2 | 11.7 | +0.7 | inv_8 | 12.2, 9.0 | +1.5, +0.5 | 0.63, 0.47 |
| rwl_rep, the length of a read wordline | replica | m3 | 78.2 | 11.7 | +0.0 | inv_8 | 12.2, 9.0 | +0.0, +0.0 | 0.50, 0.37 |
| sae, driver to the far column | sae | m3 | 83.2 | 12.5 | +1.4 | inv_8 | 13.0, 9.5 | +3.2, +1.0 | 0.60, 0.44 |
| rpre_b, read timing to the far column | precharge | m3 | 98.2 | 14.7 | +3.7 | nand3_4 | 15.3, 11.3 | +16.8, +6.5 | 0.63, 0.46 |
| wpre_b, write timing to the far column | write | m3 | 93.6 | 14.0 | +3.0 | buf_8 | 14.6, 10.7 | +7.3, +2.2 | 0.80, 0.59 |
| write wordline, across 16 columns | write | m3 | 78.6 | 11.8 | +0.8 | inv_8 | 12.3, 9.0 | +1.7, +0.5 | 0.46, 0.34 |

ss_cold: guard +2.1 ps, read access +26.7 ps

ff_hot: guard +0.8 ps, read access +9.6 ps

We draw to these rules, which the table assumes:

- Every long row wire runs on metal 3 at the drawn column's strip width (0.34 um): the read and write wordlines, rwl_rep, sae, rpre_b and wpre_b. On metal 3 no row wire's own R times C reaches 1 ps. On li1 a read wordline would be about 5.9 kOhm and about 100 ps to the far column, which a capacitance-only extraction would hide.
- The predecoded lines run on metal 2 up the row driver's edge, about 81 um from the predecoder to row 15, which is 5.1 fF over the schematic's 7 fF. Their driver, an inv_4, takes 20.5 ps for it at ss_cold and 6.3 ps at ff_hot. The replica's copy of a predecoded line is drawn to the same length with the same four NAND2 inputs, so that delay lands on both paths and leaves the guard where it is. Drawn on the data side alone it would take 20.5 ps off the guard at ss_cold and 6.3 ps at ff_hot, where the guard has 7.7 ps over its 136 ps.
- rwl_rep runs the length of a read wordline on the same layer and width, and ends on the replica's sixteen gates, so the replica sees the far column's wordline delay. The schematic level now models it as 78.2 um of metal 1, about 69 ohm, where metal 3 gives 12 ohm, so the drawn rwl_rep reaches the replica about 2 ps earlier at ss_cold than the schematic says.
- The trim delay line and the sae driver sit beside the replica column, so sae reaches the strip across the columns through about 5 um of its own.

With those rules the guard at the default code moves by +2.1 ps at ss_cold and +0.8 ps at ff_hot, and read access grows by 26.7 ps at ss_cold and 9.6 ps at ff_hot: 3.13 ns at ss_cold against the plan's 3.3 ns. The figures are estimates from the kit's Liberty and the schematic's wire capacitance, not from a drawn layout. Each drawn leaf's configuration prints the extracted R and R times C of its long wires, which replace them.
