import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from nisqal import spice
from nisqal.modes import kit_path

DRAWS = 200
SEED = 1
LEAST_RATIO = 0.8
GREATEST_RATIO = 1.25
NGSPICE_TIMEOUT = 600
NUMBER = spice.NUMBER
VALUE_LINE = re.compile(rf"(?P<group>merged|bare|split)(?P<draw>\d+)\s*=\s*(?P<value>{NUMBER})")
GROUPS = ("merged", "bare", "split")


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    line: str
    units: int
    analysis: str
    value: str
    unit: str


# An eight-finger nfet in moderate inversion and four 5 um MIM units, as C1 is drawn.
# The combined library that every bench loads scales MIM mismatch by mult. The kit's
# per-device model files use mf, so both are written; netgen drops both.
DEVICES = {
    "nfet": Device("nfet", "{node} g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5", 8, "op", "i(v{source})", "A"),
    "mim": Device("mim", "{node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5", 4, "ac lin 1 1meg 1meg",
                  "abs(imag(i(v{source}))) / (2 * pi * 1e6)", "F"),
}
OWN = {"nfet": "mult={units}", "mim": "mult={units} mf={units}"}


def deck(device, draws=DRAWS, seed=SEED):
    """Three groups of DRAWS devices: merged with the kit's multiplier, merged with M= alone, and split."""
    lines = [
        f"merged and split {device.name} mismatch, {draws} draws",
        f".lib {kit_path('sky130') / 'libs.tech' / 'combined' / 'sky130.lib.spice'} tt_mm",
        # ngspice seeds from the clock unless the deck itself sets the seed; .spiceinit is not enough
        f".options seed={seed}",
        "vgate g 0 0.7",
        "vdrive d 0 dc 0.9 ac 1",
    ]
    own = OWN[device.name].format(units=device.units)
    for k in range(draws):
        for group in GROUPS:
            lines.append(f"v{group}{k} d {group}{k} 0")
        lines.append(f"xmerged{k} {device.line.format(node=f'merged{k}')} m={device.units} {own}")
        lines.append(f"xbare{k} {device.line.format(node=f'bare{k}')} m={device.units}")
        for j in range(device.units):
            lines.append(f"xsplit{k}_{j} {device.line.format(node=f'split{k}')} m=1")
    lines += [".control", device.analysis]
    for k in range(draws):
        for group in GROUPS:
            lines.append(f"let {group}{k} = {device.value.format(source=f'{group}{k}')}")
            lines.append(f"print {group}{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, run_dir, timeout=NGSPICE_TIMEOUT):
    try:
        return spice.run(text, run_dir, timeout)
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None


def values(text, draws=DRAWS):
    found = {group: {} for group in GROUPS}
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise MismatchError(f"ngspice reported {line.strip()!r}")
        match = VALUE_LINE.fullmatch(line.strip())
        if match:
            number = float(match["value"])
            if not math.isfinite(number) or number <= 0:
                raise MismatchError(f"{match['group']}{match['draw']} is {match['value']}, not a positive value")
            found[match["group"]][int(match["draw"])] = number
    for group in GROUPS:
        if sorted(found[group]) != list(range(draws)):
            raise MismatchError(f"{len(found[group])} of {draws} {group} values in the ngspice output")
    return {group: [found[group][k] for k in range(draws)] for group in GROUPS}


def relative_sigma(samples):
    if len(samples) < 2:
        raise MismatchError("a sigma needs at least two draws")
    mean = sum(samples) / len(samples)
    variance = sum((x - mean) ** 2 for x in samples) / (len(samples) - 1)
    return math.sqrt(variance) / mean


def within(ratio):
    return LEAST_RATIO <= ratio <= GREATEST_RATIO


def measure(kind, run_dir, draws=DRAWS, seed=SEED):
    device = DEVICES[kind]
    found = values(run(deck(device, draws, seed), run_dir), draws)
    sigmas = {group: relative_sigma(found[group]) for group in GROUPS}
    return {
        "merged": sigmas["merged"],
        "bare": sigmas["bare"],
        "split": sigmas["split"],
        "merged over split": sigmas["merged"] / sigmas["split"],
        "bare over split": sigmas["bare"] / sigmas["split"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.mismatch",
                                     description="sigma of merged and split kit devices over fixed-seed draws")
    parser.add_argument("kinds", nargs="*", default=list(DEVICES))
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", default="build/mismatch")
    args = parser.parse_args(argv)
    status = 0
    for kind in args.kinds:
        try:
            figures = measure(kind, Path(args.out) / kind, args.draws, args.seed)
        except MismatchError as error:
            print(f"mismatch: {kind}: {error}", file=sys.stderr)
            return 1
        verdict = "within" if within(figures["merged over split"]) else "outside"
        print(f"{kind}: sigma merged {figures['merged']:.3%}, M= alone {figures['bare']:.3%}, "
              f"split {figures['split']:.3%}; merged over split {figures['merged over split']:.3f} "
              f"({verdict} {LEAST_RATIO} to {GREATEST_RATIO}), M= alone over split {figures['bare over split']:.3f}")
        if verdict == "outside":
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
