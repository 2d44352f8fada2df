# ---------------------------------------------------------------------------
# __main__.py   Command line of the one-device sizing
# ---------------------------------------------------------------------------

import argparse
import re
import sys

from hoatzin.lut.table import Library, TableError
from hoatzin.sizing.core import SizingError, size

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def quantity(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hoatzin.sizing",
                                     description="width, fingers and operating point of one transistor")
    parser.add_argument("tables", help="folder of the lookup tables")
    parser.add_argument("kind", help="nfet or pfet")
    parser.add_argument("--l", type=quantity, required=True, help="length in um")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=quantity, default=27.0)
    parser.add_argument("--vds", type=quantity, required=True, help="drain-source magnitude in V")
    parser.add_argument("--vsb", type=quantity, default=0.0, help="source-body magnitude in V")
    parser.add_argument("--finger", type=quantity, help="finger width in um, one of the tables'")
    parser.add_argument("--max-finger", type=quantity, help="widest finger allowed, in um")
    parser.add_argument("--gm", type=quantity)
    parser.add_argument("--id", type=quantity)
    parser.add_argument("--gm-id", type=quantity)
    parser.add_argument("--gm-gds", type=quantity)
    arguments = parser.parse_args(argv)
    try:
        point = size(Library(arguments.tables), arguments.kind, arguments.l, arguments.process, arguments.temp,
                     vds=arguments.vds, vsb=arguments.vsb, finger=arguments.finger,
                     max_finger=arguments.max_finger, gm=arguments.gm, id=arguments.id,
                     gm_id=arguments.gm_id, gm_gds=arguments.gm_gds)
    except (SizingError, TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for name, value in (("w_um", point.w), ("finger_um", point.finger), ("fingers", point.fingers),
                        ("vgs_v", point.vgs), ("vdsat_v", point.vdsat), ("id_a", point.id), ("gm_s", point.gm),
                        ("gds_s", point.gds), ("cgg_f", point.cgg), ("gm_id", point.gm_id),
                        ("gm_gds", point.gm_gds)):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
