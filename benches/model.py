import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import post  # noqa: E402
from measure.wrdata import DataError  # noqa: E402
from model import bench  # noqa: E402

# printed fit values: name, parameter, scale to the printed unit
FITTED = (
    ("fit_gm1_us", "gm1", 1e6),
    ("fit_itail_ua", "itail", 1e6),
    ("fit_vos_mv", "vos", 1e3),
    ("fit_fm_mhz", "fm", 1e-6),
    ("fit_cin_pf", "cin", 1e12),
    ("fit_go_ns", "go", 1e9),
    ("fit_gin_ns", "gin", 1e9),
    ("fit_cc_pf", "cc", 1e12),
    ("fit_czero_pf", "czero", 1e12),
    ("fit_rz_kohm", "rz", 1e-3),
    ("fit_is5_ua", "is5", 1e6),
    ("fit_n5", "n5", 1),
    ("fit_vt5_mv", "vt5", 1e3),
    ("fit_lambda5_per_v", "lambda5", 1),
    ("fit_theta5_per_v", "theta5", 1),
    ("fit_cgs5_pf", "cgs5", 1e12),
    ("fit_cgd5_pf", "cgd5", 1e12),
    ("fit_cout_pf", "cout", 1e12),
    ("fit_ib_ua", "ib", 1e6),
    ("fit_gb_us", "gb", 1e6),
    ("fit_ibias_ua", "ibias", 1e6),
    ("fit_kvb_per_v", "kvb", 1),
    ("fit_cr_pf", "cr", 1e12),
)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise DataError(f"{name} is not set: the model bench runs under signoff")
    return value


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))
    temp = bench.corner_temperature()
    circuit = bench.transistor_circuit(folder)

    # fit, from records that leave out 30 to 300 kHz
    params, quality, points = bench.characterise(folder / "fit", circuit, vdd, temp)
    model = bench.model_file(folder, params)
    core = bench.model_core(folder, params)
    (folder / "params.json").write_text(json.dumps(dict(params, corner=os.environ.get("SIGNOFF_CORNER"), temp=temp), indent=1) + "\n")
    for name, key, scale in FITTED:
        print(f"{name} = {params[key] * scale:.6g}")
    print(f"fit_error_rms = {quality['small_signal_error']:.4g}")
    print(f"fit_follower_error = {quality['follower_error']:.4g}")
    print(f"fit_gate_error_mv = {quality['gate_error'] * 1e3:.4g}")

    # model against transistors: supply rejection, where 100 kHz lies in the band that the fit leaves out
    freq, transistors, model_db = bench.compare(folder, circuit, core, vdd, temp)
    with open(folder / "psrr_compare.txt", "w") as stream:
        stream.write("# frequency_hz transistors_db model_db\n")
        for row in zip(freq, transistors, model_db):
            stream.write("{:.6e} {:.6f} {:.6f}\n".format(*row))
    for label, point in (("10k", 1e4), ("100k", 1e5), ("1m", 1e6)):
        measured = bench.at(freq, transistors, point)
        modelled = bench.at(freq, model_db, point)
        print(f"psrr_{label}_transistors_db = {measured:.3f}")
        print(f"psrr_{label}_model_db = {modelled:.3f}")
        if label != "1m":
            print(f"psrr_{label}_error_db = {abs(modelled - measured):.3f}")
    print(f"psrr_1m_db = {bench.at(freq, model_db, 1e6):.3f}")

    # phase margin with no load and 1 nF of domain capacitance, which no record of the fit holds
    margins = bench.compare_margins(
        bench.loop_gain(folder / "margin_model", core, vdd, temp, bench.MARGIN_DOMAIN),
        bench.loop_gain(folder / "margin_transistors", circuit, vdd, temp, bench.MARGIN_DOMAIN),
    )
    print(f"pm_1n_model_deg = {margins['model']:.2f}")
    print(f"pm_1n_transistors_deg = {margins['transistors']:.2f}")
    print(f"pm_1n_error_deg = {margins['error']:.2f}")
    print(f"unity_1n_model_mhz = {margins['model_unity'] / 1e6:.4f}")
    print(f"unity_1n_transistors_mhz = {margins['transistors_unity'] / 1e6:.4f}")

    # the specification's load step, 0.5 to 4 mA in 1 ns, with no domain capacitance
    steps = bench.compare_undershoots(
        bench.step_run(folder / "step_model", core, vdd, temp, bench.STEP_LOW, bench.STEP_HIGH),
        bench.step_run(folder / "step_transistors", circuit, vdd, temp, bench.STEP_LOW, bench.STEP_HIGH),
    )
    print(f"undershoot_model_mv = {steps['model'] * 1e3:.2f}")
    print(f"undershoot_transistors_mv = {steps['transistors'] * 1e3:.2f}")
    print(f"undershoot_error_mv = {steps['error'] * 1e3:.2f}")

    # clocked domain
    time, current = bench.record_domain(folder, circuit, temp)
    time, current = bench.simplify(time, current)
    print(f"domain_mean_ma = {bench.mean(time, current) * 1e3:.4f}")
    print(f"rejection_10k_db = {bench.rejection(folder, model, vdd, temp, time, current):.2f}")


if __name__ == "__main__":
    post.main(main, "model")
