"""Budgeted couplings of the extracted integ2, read from the netlist that signoff gives the bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invox import couplings  # noqa: E402

SUMMING = ["sp", "sn"]
INPUTS = ["v1p", "v1n", "v3p", "v3n"]
PHASES = ["p1", "p1_b", "p1e", "p1e_b", "p2", "p2_b", "p2e", "p2e_b", "rst", "rst_b"]
# The CMFB node and its reference integrate the charge that a switching line pumps into them each
# period. The reset lines hold still while the filter runs.
CMFB = ["cmfb", "vbcm"]
SWITCHING = [phase for phase in PHASES if not phase.startswith("rst")]
OUTPUTS = {"sp": ("v2p", "v2n"), "sn": ("v2n", "v2p")}
PAIRS = [("sp", "sn"), ("v2p", "v2n"), ("top_p", "top_n"), ("bv1_p", "bv1_n"), ("bv3_p", "bv3_n"), ("v1n", "v1p"),
         ("v3p", "v3n"), ("trimp", "trimn"), ("xota_czp", "xota_czn"), ("xcm_rtp", "xcm_rtn"), ("xcm_rbp", "xcm_rbn")]


def main(path):
    caps = couplings.read(path)
    to_inputs = couplings.worst_to(caps, SUMMING, INPUTS)
    to_phases = couplings.worst_to(caps, SUMMING, PHASES)
    to_cmfb = couplings.worst_to(caps, CMFB, SWITCHING)
    outputs = couplings.worst_own_less_opposite(caps, OUTPUTS)
    sides = couplings.worst_side_difference(caps, PAIRS)
    print(f"* worst input coupling {to_inputs[1]}-{to_inputs[2]}, phase {to_phases[1]}-{to_phases[2]}, "
          f"cmfb {to_cmfb[1]}-{to_cmfb[2]}, output {outputs[1]}, sides {sides[1]}")
    print(f"sum_to_inputs_ff = {to_inputs[0] * 1e15:.4f}")
    print(f"sum_to_phases_ff = {to_phases[0] * 1e15:.4f}")
    print(f"sum_to_inputs_phases_ff = {max(to_inputs[0], to_phases[0]) * 1e15:.4f}")
    print(f"cmfb_to_phases_ff = {to_cmfb[0] * 1e15:.4f}")
    print(f"own_less_opposite_ff = {outputs[0] * 1e15:.4f}")
    print(f"side_difference_ff = {sides[0] * 1e15:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_NETLIST"])
