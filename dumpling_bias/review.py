import argparse
import sys

from . import tables
from .errors import DesignError

# CHANNEL ESTIMATES OF THE PLAN
VDD = 1.8
M1_CURRENT, M1_WIDTH, M1_LENGTH = 400e-6, 1250.0, 0.35  # A, um, um
I_REPLICA = 5e-9  # A
C_F = 0.6e-12  # F
CSA_STEP = 0.17  # V, full-scale step at tt
SHAPER_SWING = 0.27  # V, stage-1 output at full scale over K


def level_cases(table):
    """Case 1 and 3 of the second plan review: the MF gate and the OTA2 input pair at the CSA level."""
    vsg_m1 = table.vgs_for("pfet_01v8", 5.0, M1_LENGTH, 0.6, id_w=M1_CURRENT / M1_WIDTH)
    level = VDD - vsg_m1
    vsg_mf = table.vgs_for("pfet_01v8", 1.0, 1.0, 0.3, id_w=I_REPLICA)
    vsg_mf_wide = table.vgs_for("pfet_01v8", 5.0, 1.0, 0.3, id_w=I_REPLICA / 100)
    vgs_nmf = table.vgs_for("nfet_01v8", 1.0, 1.0, 0.3, id_w=I_REPLICA)
    vgs_pair = table.vgs_for("nfet_01v8", 5.0, 0.5, 0.3, gm_id=15)
    vsg_sparse = table.vgs_for("pfet_01v8", 5.0, M1_LENGTH, 0.3, id_w=M1_CURRENT / M1_WIDTH / 40)
    return {
        "csa_level_v": level,
        "pfet_mf_gate_v": level - vsg_mf,
        "pfet_mf_gate_wide_v": level - vsg_mf_wide,
        "nfet_mf_gate_v": level + vgs_nmf,
        "nfet_pair_tail_room_v": level - vgs_pair,
        "pfet_pair_tail_room_v": VDD - level - vsg_m1,
        "sparse_pfet_pair_tail_room_v": VDD - level - vsg_sparse,
        "sparse_pfet_pair_tail_room_peak_v": VDD - level - SHAPER_SWING - vsg_sparse,
    }


def recovery_case(table):
    """Case 2: how fast MF discharges C_F after the CSA output falls by the full-scale step."""
    vsg = table.vgs_for("pfet_01v8", 1.0, 1.0, 0.3, id_w=I_REPLICA)
    pfet = table.lookup("pfet_01v8", 1.0, 1.0, vsg, CSA_STEP)["id_w"]
    vgs = table.vgs_for("nfet_01v8", 1.0, 1.0, 0.3, id_w=I_REPLICA)
    nfet = table.lookup("nfet_01v8", 1.0, 1.0, vgs + CSA_STEP, CSA_STEP)["id_w"]
    return {"pfet_mf_slew_mv_us": pfet / C_F * 1e-3, "nfet_mf_slew_mv_us": nfet / C_F * 1e-3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.review",
                                     description="level and recovery estimates of the second plan review")
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)
    try:
        for corner in ("ss_cold", "tt", "ff_hot"):
            table = tables.load(args.tables, corner)
            figures = level_cases(table)
            if corner == "tt":
                figures.update(recovery_case(table))
            print(corner + ": " + ", ".join(f"{name} = {value:.3f}" for name, value in figures.items()))
    except DesignError as error:
        print(f"review: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
