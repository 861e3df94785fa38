"""The model's parameter file, written by its benches in their run folders."""

import json
import math
from pathlib import Path

FILE_NAME = "model_parameters.json"
FORMAT = "umatrim model parameters 1"

HOLD = ["ci_f", "c_total_f", "c_vdd_f", "c_ground_f", "gm_s", "gds_load_s", "gds_input_s",
        "fg_v", "fine_up_a", "fine_down_a", "leakage"]
SECTIONS = {
    "drift": {"hold": HOLD},
    "model": {
        "hold": HOLD,
        "core": ["ramp_rate_v_per_s", "recovery_v", "pedestal_v", "buffer_lag_s", "comp_rise_s"],
        "comparator": ["levels_v", "offset_v", "lag_s", "noise"],
        "buffer": ["levels_v", "lag_s"],
        "output_noise": ["frequency_hz", "density_v_per_rthz"],
    },
}
RUN = ["bench", "corner", "vdd", "temp"]


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


def save(folder, parameters):
    path = Path(folder) / FILE_NAME
    check(parameters, str(path))
    path.write_text(json.dumps({"format": FORMAT, **parameters}, indent=1, allow_nan=False) + "\n")
    return path


def load(path, bench=None):
    """Read and check a parameter file; bench, if given, is the bench that must have written it."""
    path = Path(path)
    if path.is_dir():
        path = path / FILE_NAME
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        parameters = json.loads(path.read_text(), parse_constant=_refuse)
    except (ValueError, UnicodeDecodeError) as exc:
        raise ParameterError(f"{path}: not a parameter file ({exc})") from None
    if not isinstance(parameters, dict) or parameters.pop("format", None) != FORMAT:
        raise ParameterError(f"{path}: not a parameter file of format {FORMAT!r}")
    check(parameters, str(path))
    if bench is not None and parameters["bench"] != bench:
        raise ParameterError(f"{path}: written by the {parameters['bench']} bench, not {bench}")
    return parameters


def _refuse(constant):
    raise ValueError(f"{constant} is not a number")


def check(parameters, where):
    """Every section and key of its bench present, and every number finite."""
    missing = [key for key in RUN if key not in parameters]
    if missing:
        raise ParameterError(f"{where}: no {', '.join(missing)}")
    sections = SECTIONS.get(parameters["bench"])
    if sections is None:
        raise ParameterError(f"{where}: unknown bench {parameters['bench']!r}")
    for section, keys in sections.items():
        values = parameters.get(section)
        if not isinstance(values, dict):
            raise ParameterError(f"{where}: no section {section}")
        missing = [key for key in keys if key not in values]
        if missing:
            raise ParameterError(f"{where}: {section} has no {', '.join(missing)}")
        _numbers(values, f"{where}: {section}")
    for section, length_of in (("comparator", ("levels_v", "offset_v", "lag_s")),
                               ("buffer", ("levels_v", "lag_s"))):
        if section in sections and len({len(parameters[section][key]) for key in length_of}) != 1:
            raise ParameterError(f"{where}: {section} lists differ in length")
    table = parameters["hold"]["leakage"]
    try:
        rows, columns = len(table["fg_offset_v"]), len(table["out_v"])
        if rows < 2 or columns < 2 or [len(row) for row in table["current_a"]] != [columns] * rows:
            raise ParameterError(f"{where}: the leakage table does not match its axes")
    except (KeyError, TypeError):
        raise ParameterError(f"{where}: the leakage table is incomplete") from None


def _numbers(value, where):
    if isinstance(value, bool):
        return
    if isinstance(value, dict):
        for key, item in value.items():
            _numbers(item, f"{where}.{key}")
    elif isinstance(value, list):
        if not value:
            raise ParameterError(f"{where}: empty list")
        for item in value:
            _numbers(item, where)
    elif isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise ParameterError(f"{where}: {value} is not finite")
    elif not isinstance(value, str):
        raise ParameterError(f"{where}: {value!r} is not a number")
