import argparse
import sys

from .. import design_file, spec
from ..errors import DesignError
from . import sized
from .common import BIAS_DESIGN, DESIGN_PATH


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.channel", description="size the pad channel")
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--bias", default=str(BIAS_DESIGN))
    parser.add_argument("--c-det", type=float, help="detector capacitance in pF (default: from the enc row)")
    parser.add_argument("--out", default=str(DESIGN_PATH))
    args = parser.parse_args(argv)
    try:
        specification = spec.load(args.spec)
        design, header = sized(specification, args.tables, args.bias, args.c_det)
        design_file.write_design(args.out, design, header)
    except DesignError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for corner, prediction in design["prediction"].items():
        print(f"{corner:8} peaking {prediction['peaking_ns']:6.1f} ns (code {prediction['trim']}), gain "
              f"{prediction['gain_mv_fc']:.2f} mV/fC (code {prediction['gtrim']}), ENC {prediction['enc_e']:5.0f} e, "
              f"power {prediction['power_mw']:.3f} mW, baseline {prediction['baseline_sigma_mv']:.2f} mV")
    print(f"channel: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
