.subckt row_decoder a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* PREDECODERS
xpredecode a0 a1 a2 a3 en low0 low1 low2 low3 high0 high1 high2 high3 vdd vss predecoder

* ROW DRIVERS
xrow0 low0 high0 wl0 vdd vss row_driver
xrow1 low1 high0 wl1 vdd vss row_driver
xrow2 low2 high0 wl2 vdd vss row_driver
xrow3 low3 high0 wl3 vdd vss row_driver
xrow4 low0 high1 wl4 vdd vss row_driver
xrow5 low1 high1 wl5 vdd vss row_driver
xrow6 low2 high1 wl6 vdd vss row_driver
xrow7 low3 high1 wl7 vdd vss row_driver
xrow8 low0 high2 wl8 vdd vss row_driver
xrow9 low1 high2 wl9 vdd vss row_driver
xrow10 low2 high2 wl10 vdd vss row_driver
xrow11 low3 high2 wl11 vdd vss row_driver
xrow12 low0 high3 wl12 vdd vss row_driver
xrow13 low1 high3 wl13 vdd vss row_driver
xrow14 low2 high3 wl14 vdd vss row_driver
xrow15 low3 high3 wl15 vdd vss row_driver
.ends row_decoder
