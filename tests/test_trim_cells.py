import pathlib
import re
import tomllib

import trim_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH_CELLS = {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"}  # its input buffers and rdata loads


def test_trim_bench_lists_every_standard_cell_it_simulates():
    used = set(BENCH_CELLS)
    for name in trim_bench.BLOCKS:
        used |= set(re.findall(r"sky130_fd_sc_hd__\w+", (ROOT / "spice" / f"{name}.spice").read_text()))
    config = tomllib.loads((ROOT / "signoff" / "linebuf.toml").read_text())
    listed = {cell for bench in config["bench"] if bench["name"] == "trim" for cell in bench["cell"]}
    assert used - listed == set()
