row driver, predecoded lines to the far end of a read wordline
vvdd vdd 0 {vdd}

* ENABLE EDGE
.param edge=0.1n rise=1n fall=5n
venable enable 0 pwl(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0)

* PREDECODED LINES
* Both lines rise together, as the enable reaches both predecoders last. Each is a predecoder
* stage driving 12 fF of line and the four row drivers that share it; the other three see
* their second line low.
xnand_low enable vdd vdd 0 0 vdd vdd low_b sky130_fd_sc_hd__nand3_2
xinv_low low_b 0 0 vdd vdd low sky130_fd_sc_hd__inv_4
cline_low low 0 12f
xnand_high enable vdd vdd 0 0 vdd vdd high_b sky130_fd_sc_hd__nand3_2
xinv_high high_b 0 0 vdd vdd high sky130_fd_sc_hd__inv_4
cline_high high 0 12f

* ROW DRIVERS
xrow low high wl vdd 0 row_driver
xshare_low1 low 0 idle_low1 vdd 0 row_driver
xshare_low2 low 0 idle_low2 vdd 0 row_driver
xshare_low3 low 0 idle_low3 vdd 0 row_driver
xshare_high1 0 high idle_high1 vdd 0 row_driver
xshare_high2 0 high idle_high2 vdd 0 row_driver
xshare_high3 0 high idle_high3 vdd 0 row_driver

* READ WORDLINE
* Across the replica and 16 columns: 4.6 um of metal 3 a column, each ending on the column's
* read access gate and strip as the drawn column extracts them.
rseg1 wl wl1 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg1 wl1 0 2.88f
rseg2 wl1 wl2 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg2 wl2 0 2.88f
rseg3 wl2 wl3 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg3 wl3 0 2.88f
rseg4 wl3 wl4 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg4 wl4 0 2.88f
rseg5 wl4 wl5 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg5 wl5 0 2.88f
rseg6 wl5 wl6 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg6 wl6 0 2.88f
rseg7 wl6 wl7 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg7 wl7 0 2.88f
rseg8 wl7 wl8 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg8 wl8 0 2.88f
rseg9 wl8 wl9 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg9 wl9 0 2.88f
rseg10 wl9 wl10 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg10 wl10 0 2.88f
rseg11 wl10 wl11 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg11 wl11 0 2.88f
rseg12 wl11 wl12 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg12 wl12 0 2.88f
rseg13 wl12 wl13 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg13 wl13 0 2.88f
rseg14 wl13 wl14 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg14 wl14 0 2.88f
rseg15 wl14 wl15 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg15 wl15 0 2.88f
rseg16 wl15 wl16 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg16 wl16 0 2.88f
rseg17 wl16 wl_far sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cseg17 wl_far 0 2.88f

.control
save v(vdd) v(low) v(wl_far)
tran 1p 7n
meas tran supply find v(vdd) at=0.5n > /dev/null
let half = supply / 2
meas tran rise_delay trig v(low) val=$&half rise=1 targ v(wl_far) val=$&half rise=1 > /dev/null
meas tran fall_delay trig v(low) val=$&half fall=1 targ v(wl_far) val=$&half fall=1 > /dev/null
let wordline_rise_ps = rise_delay * 1e12
let wordline_fall_ps = fall_delay * 1e12

let wire_ohm = 0
let wire_farad = 0
foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let wire_ohm = wire_ohm + @rseg{$segment}[r]
  let wire_farad = wire_farad + @cseg{$segment}[capacitance]
end
let wordline_wire_ohm = wire_ohm
let wordline_rc_ps = wire_ohm * wire_farad * 1e12

echo "wordline_rise_ps = $&wordline_rise_ps"
echo "wordline_fall_ps = $&wordline_fall_ps"
echo "wordline_wire_ohm = $&wordline_wire_ohm"
echo "wordline_rc_ps = $&wordline_rc_ps"
.endc
.end
