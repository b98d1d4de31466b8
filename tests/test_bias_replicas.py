from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _device(path, name):
    """Model and sizes of one element, from the model name on."""
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
            return fields[model:]
    raise AssertionError(f"{path}: no element {name}")


def test_bias_bench_replicas_are_the_cores_own_devices():
    # the bench reads the unit and start-up currents from copies on mirrored nets,
    # so a size change in the generator must reach them too
    bench = ROOT / "benches" / "bias.sp"
    generator = ROOT / "ip" / "bias.spice"
    assert _device(bench, "xunit") == _device(generator, "xn_diode")
    assert _device(bench, "xstart") == _device(generator, "xs_start")
