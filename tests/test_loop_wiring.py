from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _values(path, names):
    """Value field of each element in `names`, from a flat netlist."""
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            values[fields[0]] = fields[3]
    assert sorted(values) == sorted(names), f"{path}: elements {sorted(set(names) - set(values))} not found"
    return [values[name] for name in names]


def test_loop_bench_wires_the_regulator_as_khoquietrail_does():
    # the loop bench opens the loop at fb, so it types out khoquietrail's own
    # strap and sense line round each of its cores; they must stay the same
    product = _values(ROOT / "ip" / "khoquietrail.spice", ["RWRAIL", "CWRAIL", "RWFB", "CWFB"])
    for copy in ("1", "2", "3", "4"):
        names = [f"Rrail{copy}", f"Crail{copy}", f"Rsense{copy}", f"Csense{copy}"]
        assert _values(ROOT / "benches" / "loop.sp", names) == product


def test_model_margin_deck_wires_the_regulator_as_khoquietrail_does():
    product = _values(ROOT / "ip" / "khoquietrail.spice", ["RWRAIL", "CWRAIL", "RWFB", "CWFB"])
    names = ["Rrail", "Crail", "Rsense", "Csense"]
    assert _values(ROOT / "benches" / "model" / "margin.sp", names) == product
