import math
import re

TARGET_DBM = 0.0
SPAN_DB = 6.0
CODES = range(32)
MODEL_FIELDS = ("pout_dbm", "h2_dbc", "h3_dbc", "supply_mw", "efficiency_pct", "above", "vgb_v", "vga_v")
LINE = re.compile(r"model code=(\d+)((?: [a-z0-9_]+=\S+)+)")


class CompareError(Exception):
    pass


def parse_model_table(text):
    """Per-code figures from model_table's 'model code=N name=value ...' lines, every code once."""
    table = {}
    for line in text.splitlines():
        if not line.startswith("model "):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise CompareError(f"unparsed model line: {line.strip()}")
        code = int(match.group(1))
        if code in table:
            raise CompareError(f"model code {code} printed twice")
        figures = {}
        for pair in match.group(2).split():
            name, value = pair.split("=", 1)
            try:
                figures[name] = float(value)
            except ValueError:
                raise CompareError(f"model code {code}: {name} is not a number: {value}") from None
            if not math.isfinite(figures[name]):
                raise CompareError(f"model code {code}: {name} is {value}")
        missing = [name for name in MODEL_FIELDS if name not in figures]
        if missing:
            raise CompareError(f"model code {code} lacks {', '.join(missing)}")
        table[code] = figures
    absent = [code for code in CODES if code not in table]
    if absent:
        raise CompareError(f"model table lacks codes {absent}")
    return table


def agreement(model_pout, transistor_pout, target=TARGET_DBM, span=SPAN_DB):
    """Largest |model - transistor| output power over the codes whose transistor power lies
    within span of the target. Returns the figure, its code and the codes compared."""
    compared = sorted(code for code, power in transistor_pout.items() if abs(power - target) <= span)
    if not compared:
        raise CompareError(f"no transistor code lies within {span} dB of {target} dBm")
    worst, worst_code = -1.0, None
    for code in compared:
        if code not in model_pout:
            raise CompareError(f"model has no output power at code {code}")
        for value in (model_pout[code], transistor_pout[code]):
            if value is None or not math.isfinite(value):
                raise CompareError(f"output power at code {code} is missing")
        difference = abs(model_pout[code] - transistor_pout[code])
        if difference > worst:
            worst, worst_code = difference, code
    return worst, worst_code, compared
