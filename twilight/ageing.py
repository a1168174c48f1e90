"""The ageing model of the ageing paper, equations (2) and (3), and the aged netlist writer.

We refit the exponents n, m and p from the paper's Tables I and II, calibrate a, b and K
with t in years, and write a cell's subcircuit again with a DC source in series with every
gate for the threshold shift and a gate-to-drain resistor for TDDB. The constants are an
assumed model, not foundry data.
"""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LABEL, kit, netlist

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "fixtures" / "ageing_paper_tables.csv"
REPORT = ROOT / "reports" / "exponents.md"
COLUMNS = ["xtor", "tsp", "tswp", "dvth_mv", "rgd_kohm"]

# calibration: TSP = 1 (or TSwP = 1) reaches 50 mV at five years
FULL_SHIFT = 0.050
ANCHOR_YEARS = 5.0
YEARS = (1, 5, 10)

# Oldest age the model is used at. It is the last library age and the end of the end-of-life
# scan, and at TSP = 1 it already puts TSP*t at 10, four times the 2.5 that Table II reaches.
MAX_YEARS = 10.0

# A row fits equation (2) when it is within this of the prediction. Table II gives
# hundredths of a millivolt, and the fitted rows come out within a few thousandths.
FITS_MV = 0.05


class AgeingError(Exception):
    pass


@dataclass
class PaperRow:
    xtor: int
    tsp: float
    tswp: float
    dvth_mv: float
    rgd_kohm: float


def read_tables(path=TABLES):
    path = Path(path)
    if not path.is_file():
        raise AgeingError(f"paper tables missing: {path}")
    rows = []
    heading = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if not heading:
            if fields != COLUMNS:
                raise AgeingError(f"{path}:{number}: expected the heading {','.join(COLUMNS)}")
            heading = True
            continue
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            row = PaperRow(int(fields[0]), *(float(field) for field in fields[1:]))
        except ValueError:
            raise AgeingError(f"{path}:{number}: cannot read row {line!r}") from None
        if not (0 <= row.tsp <= 1 and 0 <= row.tswp <= 1 and row.dvth_mv > 0 and row.rgd_kohm > 0):
            raise AgeingError(f"{path}:{number}: value out of range in {line!r}")
        if row.xtor != len(rows) + 1:
            raise AgeingError(f"{path}:{number}: expected Xtor {len(rows) + 1}, got {row.xtor}")
        rows.append(row)
    if not rows:
        raise AgeingError(f"{path}: no rows")
    return rows


def device_types(rows):
    """NMOS or PMOS for each paper row, which the text lost with the paper's Fig. 2.

    HCI counts only NMOS, so a row with TSwP > 0 is NMOS. The TSwP = 0 rows of one TSP
    take two shifts, and the lower one (rows 9, 10, 17 and 18) is taken as NMOS too.
    """
    kinds = {}
    for row in rows:
        if row.tswp > 0:
            kinds[row.xtor] = "nmos"
            continue
        twins = {other.dvth_mv for other in rows if other.tswp == 0 and other.tsp == row.tsp}
        if len(twins) > 2:
            raise AgeingError(f"paper tables: TSwP = 0 rows at TSP {row.tsp} take more than two shifts")
        kinds[row.xtor] = "nmos" if row.dvth_mv < max(twins) else "pmos"
    return kinds


@dataclass
class Fit:
    """Exponents and constants in the paper's own time frame (t = 1 at the table's age)."""
    rows: list
    kinds: dict
    n: float
    n_nmos: float
    p: float
    m: float
    a_pmos: float       # mV
    a_nmos: float       # mV
    b: float            # mV
    b_one_a: float      # least-squares b of the HCI rows under one a, mV
    k_kohm: float

    def predict(self, row, split):
        a = self.a_nmos if split and self.kinds[row.xtor] == "nmos" else self.a_pmos
        hci = self.b * row.tswp ** self.m if row.tswp > 0 else 0.0
        return a * row.tsp ** self.n + hci

    def predict_rgd(self, row):
        return self.k_kohm * row.tsp ** self.p


def _ratio_exponent(pairs, what):
    """Exponent from two (stress, value) pairs at the extreme stress levels."""
    levels = {}
    for stress, value in pairs:
        levels.setdefault(stress, set()).add(value)
    if len(levels) < 2 or any(len(values) != 1 for values in levels.values()):
        raise AgeingError(f"paper tables: {what} needs one value at each of two stress levels, got {levels}")
    high, low = max(levels), min(levels)
    return math.log(levels[high].pop() / levels[low].pop()) / math.log(high / low)


def fit(rows):
    kinds = device_types(rows)
    bti = {kind: [row for row in rows if row.tswp == 0 and kinds[row.xtor] == kind] for kind in ("pmos", "nmos")}
    hci = [row for row in rows if row.tswp > 0]
    if not bti["pmos"] or not bti["nmos"] or not hci:
        raise AgeingError("paper tables: need PMOS and NMOS rows with TSwP = 0 and rows with TSwP > 0")

    n = _ratio_exponent([(row.tsp, row.dvth_mv) for row in bti["pmos"]], "n from PMOS rows")
    n_nmos = _ratio_exponent([(row.tsp, row.dvth_mv) for row in bti["nmos"]], "n from NMOS rows")
    p = _ratio_exponent([(row.tsp, row.rgd_kohm) for row in rows], "p")
    a_pmos = float(np.mean([row.dvth_mv / row.tsp ** n for row in bti["pmos"]]))
    a_nmos = float(np.mean([row.dvth_mv / row.tsp ** n for row in bti["nmos"]]))

    # m and b from the HCI rows once the NMOS BTI part is taken off
    switching = [row.dvth_mv - a_nmos * row.tsp ** n for row in hci]
    if min(switching) <= 0 or len({row.tswp for row in hci}) < 2:
        raise AgeingError("paper tables: the HCI rows do not leave a positive shift at two TSwP levels")
    m, log_b = np.polyfit([math.log(row.tswp) for row in hci], [math.log(value) for value in switching], 1)

    # the best b if both types shared the PMOS a
    excess = np.array([row.dvth_mv - a_pmos * row.tsp ** n for row in hci])
    hci_terms = np.array([row.tswp ** m for row in hci])
    b_one_a = float(excess @ hci_terms / (hci_terms @ hci_terms))

    k_kohm = float(np.mean([row.rgd_kohm / row.tsp ** p for row in rows]))
    return Fit(rows, kinds, n, n_nmos, p, float(m), a_pmos, a_nmos, float(math.exp(log_b)), b_one_a, k_kohm)


@dataclass
class Model:
    n: float
    m: float
    p: float
    a: float            # V
    b: float            # V
    k: float            # Ohm
    anchor_years: float

    def dvth(self, tsp, tswp, years):
        """Threshold shift in volts, both device types alike."""
        return self.a * (tsp * years) ** self.n + self.b * (tswp * years) ** self.m

    def r_gd(self, tsp, years):
        """Gate-to-drain resistance in ohms, None for an unstressed device."""
        if tsp <= 0:
            return None
        return self.k * (tsp * years) ** self.p

    def constants(self):
        return (f"a = {self.a:.6f} V, n = {self.n:.5f}, b = {self.b:.6f} V, m = {self.m:.5f}, "
                f"K = {self.k:.5g} Ohm, p = {self.p:.5f} (t in years, K anchored at {self.anchor_years:g} years)")


def calibrate(fitted, anchor_years=ANCHOR_YEARS):
    """a and b from 50 mV at five years, K from Table II taken at anchor_years."""
    return Model(n=fitted.n, m=fitted.m, p=fitted.p,
                 a=FULL_SHIFT / ANCHOR_YEARS ** fitted.n,
                 b=FULL_SHIFT / ANCHOR_YEARS ** fitted.m,
                 k=fitted.k_kohm * 1e3 / anchor_years ** fitted.p,
                 anchor_years=anchor_years)


def table_age(fitted, model):
    """Years at which the model's a gives the paper's PMOS shifts."""
    return (fitted.a_pmos * 1e-3 / model.a) ** (1 / fitted.n)


def load(path=TABLES):
    return calibrate(fit(read_tables(path)))


# aged netlist

def corner(years):
    return f"aged_{years:g}y"


def format_ohms(value):
    if value >= 1e15:
        return f"{value:.3g}"
    for scale, suffix in ((1e12, "T"), (1e9, "G"), (1e6, "Meg"), (1e3, "k")):
        if value >= scale * 0.9995:
            return f"{value / scale:.3g}{suffix}"
    return f"{value:.3g}"


def _ohms_text(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if value >= scale * 0.9995 or scale == 1:
            return f"{value / scale:#.3g}".rstrip(".") + f" {prefix}Ohm"


def _relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def aged_lines(subckt, rows, years, model):
    """The subcircuit's lines with every device aged by its stress row."""
    by_device = {}
    for row in rows:
        if not row.device:
            raise AgeingError(f"stress report for {subckt.name}: a row names no device")
        if row.device in by_device:
            raise AgeingError(f"stress report for {subckt.name}: {row.device} listed twice")
        by_device[row.device] = row
    names = {device.name for device in subckt.devices}
    unknown = sorted(set(by_device) - names)
    if unknown:
        raise AgeingError(f"stress report for {subckt.name}: no device {', '.join(unknown)} in the subcircuit")
    nets = set(subckt.pins)
    for device in subckt.devices:
        nets.update((device.drain, device.gate, device.source, device.bulk))

    lines = [f".subckt {subckt.name} {' '.join(subckt.pins)}"]
    for device in subckt.devices:
        row = by_device.get(device.name)
        if row is None:
            raise AgeingError(f"stress report for {subckt.name}: no row for {device.name}")
        if row.kind != device.kind or row.gate != device.gate:
            raise AgeingError(f"stress report for {subckt.name}: {device.name} is {row.kind} on {row.gate} "
                              f"in the report but {device.kind} on {device.gate} in {subckt.source}")
        shifted = f"{device.gate}__{device.name}"
        if shifted in nets:
            raise AgeingError(f"{subckt.source}: {subckt.name} already has a net {shifted}")

        params = []
        for key, value in device.params.items():
            if key == "m":
                if value != "1":
                    raise AgeingError(f"{subckt.source}: {device.name} has m={value}; repeat the instance instead")
                continue
            params.append(f"{key}={value}")
        lines.append(" ".join([device.name, device.drain, shifted, device.source, device.bulk, device.model, *params]))

        # weaker either way: NMOS gate lowered, PMOS gate raised
        # (+ 0.0 keeps an unshifted NMOS at 0.0000 rather than -0.0000)
        sign = -1.0 if device.kind == "nmos" else 1.0
        shift = sign * model.dvth(row.tsp, row.tswp, years) + 0.0
        lines.append(f"V{device.name}_dvth {shifted} {device.gate} DC {shift:.4f}")

        # the resistor stays on the gate net, because the source only stands for a threshold shift
        resistance = model.r_gd(row.tsp, years)
        if resistance is not None:
            lines.append(f"R{device.name}_tddb {device.gate} {device.drain} {format_ohms(resistance)}")
    lines.append(f".ends {subckt.name}")
    return lines


def write_aged(cell, years, stress_path=None, netlist_path=None, out=None, model=None):
    """Writes the aged netlist of a cell and returns its path.

    A cell of cells/cells.toml has its pins checked against the subcircuit. Any other
    subcircuit is accepted only from a netlist given here, as `twilight stress --netlist` does.
    """
    from . import cells, stress

    listed = cells.load()
    if cell not in listed and netlist_path is None:
        cells.get(cell)
    if not (isinstance(years, (int, float)) and math.isfinite(years) and years > 0):
        raise AgeingError(f"age must be a positive number of years, got {years!r}")
    if years > MAX_YEARS:
        raise AgeingError(f"age {years:.10g} years is past the model's limit of {MAX_YEARS:g} years")
    stress_path = Path(stress_path or ROOT / "reports" / "stress" / f"{cell}.md")
    netlist_path = Path(netlist_path or kit.stdcell_spice())
    out = Path(out or ROOT / "build" / "netlist" / corner(years) / f"{cell}.sp")
    model = model or load()

    if not stress_path.is_file():
        raise AgeingError(f"stress report missing: {stress_path}")
    subckt = netlist.read_subckt(netlist_path, cell)
    if cell in listed:
        cells.check_pins(listed[cell], subckt)
    rows = stress.read_report(stress_path)
    body = aged_lines(subckt, rows, years, model)

    header = [
        f"* Generated by twilight age (twilight/ageing.py): {cell} at {years:g} years, corner {corner(years)}",
        f"* {LABEL}",
        "* dVth = a*(TSP*t)^n + b*(TSwP*t)^m and R_GD = K*(TSP*t)^p, the ageing paper, equations (2) and (3)",
        f"* {model.constants()}",
        f"* stress report: {_relative(stress_path)}",
        f"* source netlist: {_relative(netlist_path)}",
        "* each gate sits behind a DC source (NMOS lowered, PMOS raised by dVth), and R_GD runs",
        "* from the gate net to the drain of every device with TSP > 0",
    ]
    # written aside and renamed, so that a failed write leaves no half netlist under the real name
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    try:
        partial.write_text("\n".join(header + body) + "\n")
        partial.replace(out)
    finally:
        partial.unlink(missing_ok=True)
    return out


# exponent report

def _row_table(fitted):
    lines = ["| Xtor | type | TSP | TSwP | dVth (mV) | one a | residual | split | residual | fits (2) "
             "| R_GD (kOhm) | predicted | residual |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in fitted.rows:
        one, split = fitted.predict(row, False), fitted.predict(row, True)
        fits = "yes" if abs(row.dvth_mv - one) <= FITS_MV else "split only" if abs(row.dvth_mv - split) <= FITS_MV else "no"
        rgd = fitted.predict_rgd(row)
        lines.append(f"| {row.xtor} | {fitted.kinds[row.xtor].upper()} | {row.tsp:g} | {row.tswp:g} | {row.dvth_mv:.2f} "
                     f"| {one:.2f} | {row.dvth_mv - one:+.2f} | {split:.2f} | {row.dvth_mv - split:+.3f} | {fits} "
                     f"| {row.rgd_kohm:.1f} | {rgd:.1f} | {row.rgd_kohm - rgd:+.1f} |")
    return lines


def report(fitted, tables=TABLES):
    model = calibrate(fitted)
    age = table_age(fitted, model)
    late = calibrate(fitted, anchor_years=age)
    kinds = fitted.kinds
    one_a = [row.xtor for row in fitted.rows if abs(row.dvth_mv - fitted.predict(row, False)) <= FITS_MV]
    split = [row.xtor for row in fitted.rows if abs(row.dvth_mv - fitted.predict(row, True)) <= FITS_MV]
    missed = [xtor for xtor in kinds if xtor not in one_a]
    nmos = [xtor for xtor in kinds if kinds[xtor] == "nmos"]
    quiet_nmos = [row.xtor for row in fitted.rows if kinds[row.xtor] == "nmos" and row.tswp == 0]

    def listed(numbers):
        return ", ".join(str(number) for number in numbers) or "none"

    split_text = f"all {len(split)} rows" if len(split) == len(kinds) else f"rows {listed(split)}"

    # row 2 is the paper's most switched NMOS
    row2 = fitted.rows[1]
    row2_model = model.dvth(row2.tsp, row2.tswp, ANCHOR_YEARS) * 1e3

    text = [
        f"Generated by `twilight exponents` from Tables I and II of the ageing paper, as read into {_relative(tables)}.",
        "",
        "# Ageing exponents and constants",
        "",
        f"These constants are an {LABEL}.",
        "",
        "## Device types",
        "",
        "The text of the ageing paper lost Fig. 2, so Tables I and II do not say which rows are NMOS. "
        "We infer it from the tables. HCI counts only NMOS, so every row with TSwP > 0 is NMOS. "
        "The TSwP = 0 rows of one TSP take two shifts, and the rows with the lower one "
        f"(rows {listed(quiet_nmos)}) are taken as NMOS as well, the rest as PMOS. "
        f"That gives {len(nmos)} NMOS and {len(kinds) - len(nmos)} PMOS rows, "
        f"and the NMOS rows with TSwP = 0 have a third of the shift of their PMOS twins "
        f"(ratio {fitted.a_pmos / fitted.a_nmos:.3f}).",
        "",
        "## Exponents",
        "",
        "| exponent | value | from |",
        "|---|---|---|",
        f"| n | {fitted.n:.4f} | PMOS rows with TSwP = 0, shift at TSP 0.5 over TSP 0.25 |",
        f"| n, NMOS check | {fitted.n_nmos:.4f} | NMOS rows with TSwP = 0, same ratio (two-decimal table values) |",
        f"| p | {fitted.p:.3f} | R_GD at TSP 0.5 over TSP 0.25 |",
        f"| m | {fitted.m:.4f} | log fit of the HCI rows after their NMOS BTI part, with the NMOS a a third of the PMOS a |",
        "",
        "## Fit to Table II",
        "",
        f"In the paper's time frame (t = 1 at the table's age) the PMOS a is {fitted.a_pmos:.2f} mV, the NMOS a "
        f"{fitted.a_nmos:.2f} mV, b is {fitted.b:.2f} mV and K is {fitted.k_kohm:.1f} kOhm. "
        "The one-a columns use the PMOS a for every row, the split columns the NMOS a for NMOS rows, "
        f"and both use the same b. A row fits equation (2) when it lies within {FITS_MV} mV.",
        "",
        *_row_table(fitted),
        "",
        f"Under one a, rows {listed(one_a)} fit equation (2) and rows {listed(missed)} do not. "
        f"Under the split, {split_text} fit. "
        f"The rows with TSwP > 0 and rows {listed(quiet_nmos)} sit below their TSwP = 0 twins, "
        "which no positive b explains under one a. "
        f"The least-squares b of the HCI rows under one a is {fitted.b_one_a:.2f} mV. "
        "Every R_GD row fits equation (3).",
        "",
        "## Calibration",
        "",
        "We use one a for both device types. It is the pessimistic choice for NMOS. "
        "Time is in years, and a fully stressed device (TSP = 1, or TSwP = 1) reaches 50 mV at five years. "
        "K puts Table II's R_GD at five years.",
        "",
        "| constant | value |",
        "|---|---|",
        f"| a | {model.a * 1e3:.2f} mV (0.050 V / 5^n) |",
        f"| b | {model.b * 1e3:.2f} mV (0.050 V / 5^m) |",
        f"| K | {model.k / 1e6:.1f} MOhm (R_GD at TSP = 1 and five years is {model.r_gd(1, 5) / 1e3:.1f} kOhm) |",
        "",
        "| quantity | " + " | ".join(f"{years} year{'s' * (years != 1)}" for years in YEARS) + " |",
        "|---|" + "---|" * len(YEARS),
    ]
    for tsp in (1, 0.5):
        text.append(f"| BTI shift at TSP = {tsp:g} | "
                    + " | ".join(f"{model.dvth(tsp, 0, years) * 1e3:.1f} mV" for years in YEARS) + " |")
    for tsp in (1, 0.5):
        text.append(f"| R_GD at TSP = {tsp:g} | "
                    + " | ".join(_ohms_text(model.r_gd(tsp, years)) for years in YEARS) + " |")
    text += [
        "",
        f"Our a puts the paper's PMOS shifts at {age:.1f} years, not five. Anchoring K there instead "
        f"gives {late.r_gd(1, 5) / 1e3:.0f} kOhm at TSP = 1 and five years. The library keeps the five-year anchor.",
        "",
        f"One a costs NMOS accuracy. An NMOS at TSP {row2.tsp:g} and TSwP {row2.tswp:g} gets "
        f"{row2_model:.1f} mV at five years under the calibration, against {row2.dvth_mv:.2f} mV in row {row2.xtor}.",
    ]
    return "\n".join(text) + "\n"


def register(subparsers):
    parser = subparsers.add_parser("exponents", help="fit the ageing exponents to the paper's Tables I and II")
    parser.add_argument("--report", default=REPORT, type=Path, help="report to write (reports/exponents.md)")
    parser.set_defaults(run=_run_exponents)

    parser = subparsers.add_parser("age", help="write one aged cell netlist")
    parser.add_argument("cell", help="a cell of cells/cells.toml, or a subcircuit of --netlist")
    parser.add_argument("--years", required=True, type=_years, help=f"age, above 0 and at most {MAX_YEARS:g} years")
    parser.add_argument("--stress", type=Path, help="stress report (default reports/stress/CELL.md)")
    parser.add_argument("--netlist", type=Path, help="SPICE file holding the cell (default the kit netlist)")
    parser.add_argument("--out", type=Path, help="aged netlist to write (default build/netlist/aged_Yy/CELL.sp)")
    parser.set_defaults(run=_run_age)


def _years(text):
    try:
        years = float(text)
    except ValueError:
        years = math.nan
    if not (math.isfinite(years) and years > 0):
        raise argparse.ArgumentTypeError(f"age must be a positive number of years, got {text!r}")
    if years > MAX_YEARS:
        raise argparse.ArgumentTypeError(f"age {text} years is past the model's limit of {MAX_YEARS:g} years")
    return years


def _run_exponents(args):
    fitted = fit(read_tables())
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(fitted))
    print(f"wrote {args.report}")
    return 0


def _run_age(args):
    out = write_aged(args.cell, args.years, args.stress, args.netlist, args.out)
    print(f"wrote {out}")
    return 0
