import math

import pytest

import snm_post

VDD = 1.6
STEPS = [index * 0.0025 - 1.15 for index in range(921)]
HEADER = "time v(sweep) v(vdd) v(xc.q) v(xc.qb)"
RAMP_STEP = 1e-7  # seconds a grid point


def inverter(trip, low=0.0, width=0.0005):
    """A steep inverter that switches at trip and pulls down to low."""
    return lambda x: low + (VDD - low) / (1 + math.exp(max(-50.0, min(50.0, (x - trip) / width))))


def solve(function, start, stop):
    """Root of an increasing function between start and stop, by bisection."""
    for _ in range(80):
        middle = (start + stop) / 2
        if function(middle) > 0:
            stop = middle
        else:
            start = middle
    return (start + stop) / 2


def write_curves(folder, prefix, q_to_qb, qb_to_q):
    """Write the two forced half-curves as the snm bench does, for two given inverters."""
    forced_q, forced_qb = [HEADER], [HEADER]
    for index, step in enumerate(STEPS):
        time = index * RAMP_STEP
        line = step * VDD
        q = solve(lambda x: x - q_to_qb(x) - line, line - 1, line + VDD + 1)
        forced_q.append(f"{time:.6e} {step:.6e} {VDD:.6e} {q:.9e} {q_to_qb(q):.9e}")
        qb = solve(lambda y: y - qb_to_q(y) + line, -line - 1, VDD - line + 1)
        forced_qb.append(f"{time:.6e} {step:.6e} {VDD:.6e} {qb_to_q(qb):.9e} {qb:.9e}")
    (folder / f"{prefix}_q.txt").write_text("\n".join(forced_q) + "\n")
    (folder / f"{prefix}_qb.txt").write_text("\n".join(forced_qb) + "\n")


def write_run(folder, q_to_qb, qb_to_q):
    for prefix in ("hold", "read", "write_port"):
        write_curves(folder, prefix, q_to_qb, qb_to_q)


def figures(folder, capsys):
    code = snm_post.main(["snm_post.py", str(folder)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in values.items()}


def snm_mv(folder, prefix="hold"):
    return 1000 * snm_post.butterfly_snm(
        snm_post.read_curve(folder / f"{prefix}_q.txt"), snm_post.read_curve(folder / f"{prefix}_qb.txt")
    )


# KNOWN ANSWERS
# Ideal inverters switching at t1 (q to qb) and t2 (qb to q) leave lobes of min(t1, VDD - t2)
# and min(VDD - t1, t2).

def test_symmetric_cell_gives_half_supply(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    code, values = figures(tmp_path, capsys)
    assert code == 0
    assert set(values) == {"hold_snm_mv", "read_snm_mv", "wp_read_snm_mv"}
    for value in values.values():
        assert value == pytest.approx(800, abs=15)


def test_low_trip_point_sets_the_margin(tmp_path):
    write_curves(tmp_path, "hold", inverter(0.5), inverter(0.5))
    assert snm_mv(tmp_path) == pytest.approx(500, abs=15)


def test_smaller_lobe_is_taken_in_both_orders(tmp_path):
    # Lobes 400 and 800 mV, then the same lobes the other way round
    write_curves(tmp_path, "hold", inverter(0.4), inverter(0.8))
    assert snm_mv(tmp_path) == pytest.approx(400, abs=15)
    write_curves(tmp_path, "hold", inverter(0.8), inverter(0.4))
    assert snm_mv(tmp_path) == pytest.approx(400, abs=15)


def test_raised_low_level_shrinks_one_lobe(tmp_path):
    # qb cannot fall below 0.3 V, so the lobe with q high is bounded by 0.7 - 0.3
    write_curves(tmp_path, "hold", inverter(0.8, low=0.3), inverter(0.7))
    assert snm_mv(tmp_path) == pytest.approx(400, abs=15)


def test_cell_with_one_stable_state_has_no_margin(tmp_path):
    # qb stays above the 0.6 V trip point of the other inverter, so q high cannot hold
    write_curves(tmp_path, "hold", inverter(0.8, low=0.9), inverter(0.6))
    assert snm_mv(tmp_path) < 5


def test_each_figure_comes_from_its_own_files(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    write_curves(tmp_path, "write_port", inverter(0.8, low=0.3), inverter(0.7))
    code, values = figures(tmp_path, capsys)
    assert code == 0
    assert values["hold_snm_mv"] == pytest.approx(800, abs=15)
    assert values["wp_read_snm_mv"] == pytest.approx(400, abs=15)


def test_rounding_in_the_sweep_column_is_accepted(tmp_path):
    # Interpolation leaves rounding of order 1e-14 in the c column near zero
    write_curves(tmp_path, "hold", inverter(0.8), inverter(0.8))
    path = tmp_path / "hold_qb.txt"
    lines = path.read_text().split("\n")
    time, step, vdd, q, qb = lines[461].split()
    lines[461] = f"{time} {float(step) + 7e-15:.10e} {vdd} {q} {qb}"
    path.write_text("\n".join(lines))
    assert snm_mv(tmp_path) == pytest.approx(800, abs=15)


# MISSING OR GARBLED INPUT

def fails(folder, capsys):
    code = snm_post.main(["snm_post.py", str(folder)])
    captured = capsys.readouterr()
    return code != 0 and captured.out == "" and "snm_post:" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    (tmp_path / "read_qb.txt").unlink()
    assert fails(tmp_path, capsys)


def test_missing_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm_post.main(["snm_post.py"]) != 0
    assert capsys.readouterr().out == ""
    assert fails(tmp_path / "absent", capsys)


def test_garbled_number_fails(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    path = tmp_path / "hold_q.txt"
    lines = path.read_text().split("\n")
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert fails(tmp_path, capsys)


def test_truncated_file_fails(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    path = tmp_path / "write_port_q.txt"
    path.write_text("\n".join(path.read_text().split("\n")[:600]))
    assert fails(tmp_path, capsys)


def test_empty_file_fails(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    (tmp_path / "hold_qb.txt").write_text("")
    assert fails(tmp_path, capsys)


def test_swapped_files_fail(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    forced_q = (tmp_path / "hold_q.txt").read_text()
    (tmp_path / "hold_q.txt").write_text((tmp_path / "hold_qb.txt").read_text())
    (tmp_path / "hold_qb.txt").write_text(forced_q)
    assert fails(tmp_path, capsys)


def test_curve_off_the_forcing_line_fails(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    path = tmp_path / "read_q.txt"
    lines = path.read_text().split("\n")
    time, step, vdd, q, qb = lines[300].split()
    lines[300] = f"{time} {step} {vdd} {float(q) + 0.05:.9e} {qb}"
    path.write_text("\n".join(lines))
    assert fails(tmp_path, capsys)


def test_sweeps_a_step_apart_fail(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    path = tmp_path / "read_qb.txt"
    lines = path.read_text().split("\n")
    time, step, vdd, q, qb = lines[500].split()
    lines[500] = f"{time} {float(step) + 0.0025:.10e} {vdd} {q} {qb}"
    path.write_text("\n".join(lines))
    assert snm_post.main(["snm_post.py", str(tmp_path)]) != 0
    assert "not on the same sweep" in capsys.readouterr().err


def test_short_sweep_fails(tmp_path, capsys):
    write_run(tmp_path, inverter(0.8), inverter(0.8))
    for name in ("hold_q.txt", "hold_qb.txt"):
        path = tmp_path / name
        lines = path.read_text().split("\n")
        path.write_text("\n".join(lines[:1] + lines[101:-101]))
    assert fails(tmp_path, capsys)

