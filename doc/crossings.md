# Crossings

Beside tt, the sign-off corners give each process one end of the temperature range (ss_cold, ff_hot, sf_cold, fs_hot), and only ff_hot runs at the high supply. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the other pairings, and the kit's resistor and capacitor corners can move against the devices. We run the shortest bench of each block once at seven such crossings, outside CI, before the corners are closed.

| crossing | process | vdd (V) | temp (C) | res and cap | stresses |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | typical | slow and hot |
| ff_hot_low | ff | 1.62 | 85 | typical | fast and hot at low supply |
| ff_cold_high | ff | 1.98 | -40 | typical | hold races at sae and on the write port |
| sf_hot | sf | 1.62 | 85 | typical | fast NMOS, slow PMOS, hot |
| fs_cold | fs | 1.62 | -40 | typical | slow NMOS, fast PMOS, cold |
| ff_rc_high | ff | 1.80 | 27 | high | slow wires against fast devices |
| ss_rc_low | ss | 1.80 | 27 | low | fast wires against slow devices |

In this kit's model sections, sf is fast NMOS with slow PMOS and fs is slow NMOS with fast PMOS.

## Benches

The crossings have their own configurations, `crossings/linebuf.toml` (kind models) and `crossings/column.toml` (kind analog), which hold none of the sign-off limits. Kind analog needs a typical corner, so the column's configuration also holds tt, and `make crossings` names the seven crossings on the command line to leave it out. Every run is nominal, with no mismatch.

| bench | block | netlist | row at the crossings |
|---|---|---|---|
| snm | bitcell | schematic | hold and read SNM at least 200 mV |
| write_margin | bitcell | schematic | write margin at least 250 mV |
| standby | 16 by 16 array with its bitline periphery | schematic, estimated wires | none |
| timing | port timing and both row decoders | schematic, estimated wires | none |
| column | drawn column | extracted by Magic, capacitance only | 0 errors |

The cell benches run at the crossing's own supply and temperature. The specification gives the SNM and write-margin limits at 1.62 V, and we hold the 1.80 V and 1.98 V crossings to the same figures. The standby limit (2 uA) applies only at 1.98 V, 85 C and the fast corner, so the standby figures are recorded without a row. The timing bench prints edge gaps and wordline peaks with no limit.

The macro and trim benches are left out, since a macro run takes about 20 CPU minutes a corner and a trim search several. Read access, sense-timing margin and power are therefore not checked at any crossing. The column's DRC is not run here. Its extraction was matched to the schematic by netgen in the same run.

## Results

The figures are from `make crossings` on 2026-12-24, run at 07:20 UTC on the tree that the sign-off run of the same day checked. It runs the two configurations one after the other with `signoff sim -j 3`, in about 7 minutes of wall time and 16 CPU minutes. An earlier run at 05:18 UTC, on a tree whose read timing and SNM bench were still changing, gave the same figures within their printed digits.

| figure | unit | limit | netlist | ss_hot | ff_hot_low | ff_cold_high | sf_hot | fs_cold | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| snm.hold_snm_mv | mV | at least 200 | schematic | 652.0 | 604.6 | 713.3 | 556.8 | 711.9 | 657.4 | 708.5 |
| snm.read_snm_mv | mV | at least 200 | schematic | 652.0 | 604.6 | 713.3 | 556.8 | 711.9 | 657.4 | 708.5 |
| snm.wp_read_snm_mv | mV |  | schematic | 260.0 | 190.8 | 213.9 | 159.5 | 325.4 | 198.4 | 273.4 |
| write_margin.wbl_flip_v | V |  | schematic | 0.682 | 0.768 | 1.017 | 0.827 | 0.593 | 0.894 | 0.800 |
| write_margin.wblb_flip_v | V |  | schematic | 0.685 | 0.770 | 1.019 | 0.829 | 0.595 | 0.896 | 0.803 |
| write_margin.write_margin_mv | mV | at least 250 | schematic | 682.1 | 767.7 | 1017.0 | 826.6 | 592.8 | 893.6 | 800.3 |
| standby.array_standby_ua | uA |  | schematic | 0.00422 | 0.01025 | 0.00375 | 0.01492 | 0.00261 | 0.00335 | 0.00318 |
| standby.periphery_standby_ua | uA |  | schematic | 0.02784 | 1.68940 | 0.00843 | 0.05263 | 0.00117 | 0.16497 | 0.00160 |
| standby.write_driver_standby_ua | uA |  | schematic | 0.00022 | 0.00161 | 0.00006 | 0.00131 | 0.00005 | 0.00014 | 0.00006 |
| timing.clk_to_wen_en_ns | ns |  | schematic | 1.864 | 1.259 | 0.868 | 1.528 | 1.483 | 1.036 | 1.485 |
| timing.clk_to_wdrv_ns | ns |  | schematic | 1.263 | 0.854 | 0.624 | 1.018 | 1.002 | 0.717 | 1.030 |
| timing.address_settled_to_wen_en_ns | ns |  | schematic | 0.879 | 0.573 | 0.358 | 0.706 | 0.688 | 0.453 | 0.672 |
| timing.data_settled_to_wdrv_ns | ns |  | schematic | 0.227 | 0.154 | 0.101 | 0.169 | 0.207 | 0.120 | 0.180 |
| timing.wdrv_to_wen_en_ns | ns |  | schematic | 0.515 | 0.338 | 0.194 | 0.437 | 0.378 | 0.261 | 0.381 |
| timing.wdrv_to_wwl_far_ns | ns |  | schematic | 1.064 | 0.722 | 0.457 | 0.892 | 0.801 | 0.574 | 0.818 |
| timing.wwl_driver_to_far_end_ns | ns |  | schematic | 0.163 | 0.113 | 0.085 | 0.146 | 0.122 | 0.097 | 0.134 |
| timing.wwl_width_ns | ns |  | schematic | 0.754 | 0.561 | 0.358 | 0.662 | 0.628 | 0.445 | 0.586 |
| timing.clk_to_wwl_low_ns | ns |  | schematic | 3.353 | 2.352 | 1.580 | 2.854 | 2.692 | 1.912 | 2.657 |
| timing.wen_en_fall_to_clk_fall_ns | ns |  | schematic | 2.055 | 2.952 | 3.646 | 2.504 | 2.636 | 3.346 | 2.683 |
| timing.wwl_low_to_wdrv_off_ns | ns |  | schematic | 0.291 | 0.182 | 0.094 | 0.258 | 0.210 | 0.129 | 0.212 |
| timing.wwl_low_to_wpre_b_on_ns | ns |  | schematic | 0.279 | 0.172 | 0.088 | 0.247 | 0.201 | 0.122 | 0.200 |
| timing.clk_to_ren_en_ns | ns |  | schematic | 0.977 | 0.642 | 0.453 | 0.769 | 0.760 | 0.533 | 0.783 |
| timing.address_settled_to_ren_en_ns | ns |  | schematic | 0.222 | 0.156 | 0.106 | 0.184 | 0.180 | 0.126 | 0.181 |
| timing.clk_to_rwl_ns | ns |  | schematic | 1.523 | 1.023 | 0.712 | 1.217 | 1.183 | 0.844 | 1.217 |
| timing.rwl_driver_to_far_end_ns | ns |  | schematic | 0.149 | 0.102 | 0.077 | 0.133 | 0.112 | 0.088 | 0.123 |
| timing.rwl_rep_skew_ns | ns |  | schematic | 0.005 | 0.003 | 0.002 | 0.002 | 0.007 | 0.001 | 0.002 |
| timing.rpre_b_off_to_rwl_ns | ns |  | schematic | 0.314 | 0.199 | 0.123 | 0.231 | 0.255 | 0.155 | 0.241 |
| timing.clk_to_sae_ns | ns |  | schematic | 3.498 | 2.452 | 1.623 | 2.969 | 2.801 | 1.977 | 2.758 |
| timing.sae_to_ren_en_fall_ns | ns |  | schematic | 0.623 | 0.449 | 0.315 | 0.521 | 0.509 | 0.371 | 0.505 |
| timing.sae_to_rwl_fall_ns | ns |  | schematic | 0.937 | 0.665 | 0.469 | 0.784 | 0.760 | 0.552 | 0.761 |
| timing.ren_en_fall_to_rpre_b_fall_ns | ns |  | schematic | 0.795 | 0.572 | 0.367 | 0.671 | 0.630 | 0.453 | 0.618 |
| timing.rwl_low_to_rpre_b_on_ns | ns |  | schematic | 0.303 | 0.222 | 0.128 | 0.269 | 0.246 | 0.167 | 0.226 |
| timing.rpre_b_on_to_next_clk_ns | ns |  | schematic | 5.084 | 6.527 | 7.694 | 5.838 | 6.058 | 7.197 | 6.117 |
| timing.wwl_unselected_peak_mv | mV |  | schematic | 0.6 | 0.7 | 0.7 | 0.6 | 0.6 | 0.7 | 0.7 |
| timing.rwl_unselected_peak_mv | mV |  | schematic | 0.6 | 0.7 | 0.8 | 0.6 | 0.6 | 0.7 | 0.7 |
| timing.idle_write_peak_mv | mV |  | schematic | 1.7 | 1.7 | 1.2 | 1.6 | 1.5 | 1.6 | 1.9 |
| timing.idle_read_peak_mv | mV |  | schematic | 4.0 | 2.2 | 2.2 | 3.3 | 2.3 | 2.2 | 3.4 |
| column.errors |  | 0 | extracted column | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every row was met at every crossing.

## Reading

- The lowest hold and read SNM is 556.8 mV at sf_hot, where we think the fast pull-downs and slow pull-ups pull both inverters' trip points low. The lowest write margin is 592.8 mV at fs_cold, where slow access devices fight fast pull-ups, as the sign-off corners predict for fs. Both figures are more than twice their limits.
- The write-port read SNM (wordline high, both write bitlines at vdd) falls to 159.5 mV at sf_hot, 190.8 mV at ff_hot_low and 198.4 mV at ff_rc_high. It has no row, since a written row always has its drivers on. At every crossing the drivers turn on at least 0.457 ns before the far-end write wordline rises, and the write precharge turns on at least 0.088 ns after it is low.
- The resistor and capacitor corners do not reach the cell benches, which contain no resistors or capacitors, so ff_rc_high and ss_rc_low are plain ff and ss at 1.80 V and 27 C there.
- The array standby stays between 0.0026 and 0.0149 uA. The periphery figure is largest at ff_hot_low (1.69 uA).
- Every timing gap is positive. The narrowest are at ff_cold_high: the write precharge turns on 0.088 ns after the far-end write wordline is low, the write drivers turn off 0.094 ns after it, and the read address settles 0.106 ns before ren_en starts to rise. The same timing bench at the sign-off corner ff_hot, run with `signoff sim` at 05:25 UTC on the same port-timing netlists, gave 0.102, 0.111 and 0.115 ns, so ff_cold_high is the tighter corner for these races.
- At sae, ff_cold_high is also the tightest crossing. The read wordline starts to fall 0.469 ns and ren_en 0.315 ns after sae, against 0.497 and 0.335 ns at ff_hot in the same side run. The timing bench does not measure the latch's hold time, so the margin against it is not known from this run.
- The write wordline pulse is shortest at ff_cold_high (0.358 ns). No crossing bench checks that a cell is written within it.
- sae is latest at ss_hot (3.498 ns after the clock). The same side run gave 3.812 ns at ss_cold, so ss_cold remains the slow corner of the read path.
- The extracted column writes and reads back both of its end cells at every crossing. Its bench raises the write wordline for 3 ns and clocks the latch 3 ns after the read wordline, so it shows function and not timing margin.
