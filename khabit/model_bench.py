"""Model bench: block simulations at the signoff corner give the real-number model's
parameters, then the model converts the forced codes and sweeps 64 blocks."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from khabit.linearity import CurveError, linearity, read_curves

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "rtl" / "model"
LSB = 1.0 / 256
OFFSET_SAMPLES = 8
BLOCKS = 64
STEP_START_US = 0.305   # middle of the 10 ns code edge in the buffer deck
STEP_V = 0.5            # code 64 to 192
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def environment() -> dict[str, Path]:
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: Path(os.environ[name]) for name in names}


def mismatch_header(header: str, seed: int, section: str) -> str:
    """The corner's header with the kit's mismatch variant of one library and a seed of its own.

    Only the library that the run measures takes mismatch (MOS for the offset, RES for the
    string), because with every library drawn at once some seeds leave the bias at NaN.
    """
    patterns = {"mos": r"(cornerMOS[lh]v\.lib mos_\w\w)\b", "res": r"(cornerRES\.lib res_\w+)\b"}
    text, count = re.subn(patterns[section], r"\1_mismatch", header)
    if count == 0:
        raise BenchError(f"the header names no {section} library with a mismatch variant")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BenchError("the header sets no seed to replace")
    return text


def compose(name: str, body: Path, header: Path, env: dict[str, Path]) -> Path:
    lines = body.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'spice' / 'block.spice'}"] + lines[1:]
    folder = env["SIGNOFF_DIR"] / name
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_deck(deck: Path) -> str:
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*Timestep too small)", line, re.IGNORECASE):
            raise BenchError(f"{deck.name}: {line.strip()}")
    return text


def figures(text: str, names: list[str], deck: str) -> dict[str, float]:
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def wrdata_values(path: Path) -> np.ndarray:
    """An ngspice wrdata file: scale and value columns in pairs, one row a point."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    return data


def string_taps(taps_file: Path) -> np.ndarray:
    """The 257 node voltages of the string, VREFL to VREFH, from one operating point."""
    taps = wrdata_values(taps_file)[0, 1::2]
    if len(taps) != 257:
        raise BenchError(f"{taps_file}: {len(taps)} taps, expected 257")
    return taps


def dac_levels(taps_file: Path, transfer_file: Path) -> np.ndarray:
    taps = string_taps(taps_file)
    transfer = wrdata_values(transfer_file)
    sweep, ramp = transfer[:, 0], transfer[:, 1]
    if sweep[0] > taps[0] or sweep[-1] < taps[255]:
        raise BenchError(f"{transfer_file}: the buffer sweep does not cover the taps")
    return np.interp(taps[:256], sweep, ramp)


def unit_sigma(taps_file: Path) -> float:
    """Relative spread of the string's units from one string drawn with the kit's rppd mismatch.

    The kit's res_*_mismatch sections give each rppd a sheet-resistance, width and length draw
    (r3_cmc smm_rsh 1.5 %, smm_w and smm_l 0.01 um). The unit's share of the voltage drop along
    the 256-unit string is its resistance against the mean.
    """
    drops = np.diff(string_taps(taps_file))
    return float(np.std(drops, ddof=1) / np.mean(drops))


def buffer_fit(step_file: Path) -> dict[str, float]:
    """Slew rate, closing time constant and tail of the largest plane step."""
    data = wrdata_values(step_file)
    time, ramp = data[:, 0] * 1e6, data[:, 1]
    final = ramp[-1]
    error = final - ramp
    after = time >= STEP_START_US
    t, e = time[after], error[after]

    # slew rate between 75 % and 25 % of the step
    t75 = t[np.argmax(e <= 0.75 * STEP_V)]
    t25 = t[np.argmax(e <= 0.25 * STEP_V)]
    if not t25 > t75:
        raise BenchError(f"{step_file}: RAMP does not step")
    slew_rate = 0.5 * STEP_V / (t25 - t75)
    start = t75 - 0.25 * STEP_V / slew_rate

    # first time within 1 LSB, matched by tau in the slew-then-exponential shape
    inside = np.abs(e) <= LSB
    if not inside.any():
        raise BenchError(f"{step_file}: RAMP never settles within 1 LSB")
    t_lsb = t[np.argmax(inside)] - start

    def settle_time(tau):
        linear = slew_rate * tau
        return (STEP_V - linear) / slew_rate + tau * math.log(linear / LSB)

    low, high = LSB / slew_rate * 1.0001, 1.0
    if settle_time(low) > t_lsb:
        tau = low
    else:
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if settle_time(middle) < t_lsb else (low, middle)
        tau = low

    # tail: signed error 0.5 and 1.0 us after the step
    e1 = float(np.interp(STEP_START_US + 0.5, t, e))
    e2 = float(np.interp(STEP_START_US + 1.0, t, e))
    if e1 * e2 > 0 and abs(e2) < abs(e1):
        tail_tau = 0.5 / math.log(e1 / e2)
        tail_ratio = e1 * math.exp(0.5 / tail_tau) / STEP_V
    else:
        tail_tau, tail_ratio = 0.3, e2 / STEP_V
    return {"slew_rate": slew_rate, "tau": tau, "tail_ratio": tail_ratio, "tail_tau": tail_tau,
            "settle_1us_lsb": abs(e2) / LSB}


def delay_fit(trip: dict[str, float]) -> tuple[float, float]:
    """Least squares of td = delay_fixed + charge / overdrive."""
    overdrives = np.array([1.0, 1.5, 2.0, 3.0, 5.0, 8.0])
    delays = np.array([trip[f"td{k}_us"] for k in range(6)])
    if np.any(delays <= 0):
        raise BenchError("trip: a delay is not positive")
    slope, intercept = np.polyfit(1.0 / overdrives, delays, 1)
    return float(intercept), float(slope)


def run_model(env: dict[str, Path], params: dict[str, float], levels: np.ndarray, blocks: int) -> str:
    folder = env["SIGNOFF_DIR"]
    params_file = folder / "model_params.txt"
    params_file.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))
    levels_file = folder / "model_levels.txt"
    levels_file.write_text("".join(f"{level:.9f}\n" for level in levels))
    binary = folder / "model.vvp"
    sources = sorted(str(path) for path in MODEL.glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_file}",
                             f"+levels={levels_file}", f"+curve={folder / 'transfer.csv'}",
                             f"+blocks={blocks}"], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model failed, see {folder / 'model.log'}")
    return result.stdout


def parameters(folder: Path, logs: dict[str, str]) -> tuple[dict[str, float], np.ndarray, dict]:
    trip = figures(logs["trip"], ["ped0_mv", "ped128_mv", "ped255_mv"]
                   + [f"td{k}_us" for k in range(6)], "trip")
    noise = figures(logs["noise"], ["vin_mv", "ktc_mv", "vn_mv"], "noise")
    offsets = np.array([figures(logs[f"sample{n}"], ["vos_mv"], f"sample{n}")["vos_mv"]
                        for n in range(OFFSET_SAMPLES)])
    levels = dac_levels(folder / "dac" / "dac_taps.txt", folder / "buffer" / "buffer_transfer.txt")
    buffer = buffer_fit(folder / "buffer" / "buffer_step.txt")
    delay_fixed, charge = delay_fit(trip)

    params = {
        "vrefl": 1.2,
        "vrefh": 2.2,
        "unit_sigma": unit_sigma(folder / "dac_units" / "dac_taps.txt"),
        "slew_rate": buffer["slew_rate"],
        "tau": buffer["tau"],
        "tail_ratio": buffer["tail_ratio"],
        "tail_tau": buffer["tail_tau"],
        "delay_fixed": delay_fixed,
        "charge": charge,
        "noise_rms": noise["vin_mv"],
        "pedestal_0": trip["ped0_mv"],
        "pedestal_128": trip["ped128_mv"],
        "pedestal_255": trip["ped255_mv"],
        "residue_sigma": float(np.std(offsets, ddof=1)),
        "ktc_rms": noise["ktc_mv"],
    }
    extra = {"settle_1us_lsb": buffer["settle_1us_lsb"],
             "vos_mean_mv": float(np.mean(offsets))}
    return params, levels, extra


def main() -> int:
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        header = env["SIGNOFF_HEADER"]
        header_text = header.read_text()

        jobs = [("trip", compose("trip", DECKS / "trip.sp", header, env)),
                ("dac", compose("dac", DECKS / "dac.sp", header, env)),
                ("buffer", compose("buffer", DECKS / "buffer.sp", header, env)),
                ("noise", compose("noise", ROOT / "benches" / "noise.sp", header, env))]
        unit_header = folder / "header_units.spice"
        unit_header.write_text(mismatch_header(header_text, 101, "res"))
        jobs.append(("dac_units", compose("dac_units", DECKS / "dac.sp", unit_header, env)))
        for sample in range(OFFSET_SAMPLES):
            sample_header = folder / f"header_sample{sample}.spice"
            sample_header.write_text(mismatch_header(header_text, 201 + sample, "mos"))
            jobs.append((f"sample{sample}",
                         compose(f"sample{sample}", DECKS / "sample.sp", sample_header, env)))

        # two ngspice runs at a time, one thread each (the signoff .spiceinit)
        with ThreadPoolExecutor(max_workers=2) as pool:
            texts = pool.map(run_deck, [deck for _, deck in jobs])
            logs = dict(zip([name for name, _ in jobs], texts))

        params, levels, extra = parameters(folder, logs)
        output = run_model(env, params, levels, BLOCKS)
        codes = figures(output, ["code20", "code85", "code170", "code235"], "model")
        curves = read_curves(folder / "transfer.csv")
        if len(curves) != BLOCKS:
            raise BenchError(f"transfer.csv holds {len(curves)} blocks, expected {BLOCKS}")
        results = [linearity(inputs, block_codes) for inputs, block_codes in curves.values()]
    except (BenchError, CurveError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name in ["code20", "code85", "code170", "code235"]:
        print(f"{name} = {int(codes[name])}")
    print(f"inl_lsb = {max(result.inl_max for result in results):.4f}")
    print(f"dnl_lsb = {max(result.dnl_max for result in results):.4f}")
    print(f"missing_codes = {sum(len(result.missing) for result in results)}")
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
