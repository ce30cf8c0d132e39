#-------------------------------------------------------------------------------
# modelbench.py  the model against the transistors, one corner
#-------------------------------------------------------------------------------
"""python3 -m coaxtune.modelbench  (a command bench: reads SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR)"""

import math
import os
import sys
from pathlib import Path

from coaxtune import blocks, measure
from coaxtune.model import STATES, ModelError, centre, ideal, psr_pct


def bench():
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise ModelError(f"{missing} is not set: the model bench runs under signoff") from None
    folder = Path(folder)
    print(f"ota3 simulated: first definition {blocks.ota3_source(netlist)}")
    figures, f0_tr, psr_tr, flat, redefined, wires = blocks.run_blocks(folder, header, netlist)
    print(f"ota3 extracted: {'yes' if flat else 'no'}; top level's own ota3 ignored by ngspice: {'yes' if redefined else 'no'}")
    if flat:
        print(f"ota3_xu1_cs_v = {blocks.need(figures['ac'], 'ota3_xu1_cs_v', 'ac'):.6f}")
    model, sw, residual = blocks.states(figures["ota3_gm"], figures["cdu_zin"], figures["bias_op"],
                                        figures["passives"], wires)
    lines = [f"switch_g_unit_us = {1e6 * sw.g_unit:.4f}",
             f"switch_g_off_us = {1e6 * sw.g_off:.5f}",
             f"switch_fit_residual_pct = {residual:.4f}",
             f"switch_ron_ohm = {sw.r_on:.2f}",
             f"switch_itail_ua = {1e6 * sw.i_tail:.4f}",
             f"switch_drop_mv = {1e3 * sw.drop():.3f}",
             f"switch_sens_per_v = {sw.sens:.5f}",
             f"switch_loss_pct = {100 * sw.loss():.4f}"]
    for n in STATES:
        st = model[n]
        f0, q = centre(st)
        w = 2 * math.pi * st.f_ref
        f_id, q_id = ideal(n, abs(st.gm) / n, 1 / st.y_r1.real, st.y_c1.imag / w, st.y_c2.imag / w)
        err = 100 * (f0 / f0_tr[n] - 1)
        lines += [f"model_f0_n{n}_hz = {f0:.6e}", f"trans_f0_n{n}_hz = {f0_tr[n]:.6e}",
                  f"ideal_f0_n{n}_hz = {f_id:.6e}", f"model_q_n{n} = {q:.4f}", f"ideal_q_n{n} = {q_id:.4f}",
                  f"model_psr_n{n}_pct = {psr_pct(st, f0):.4f}", f"trans_psr_n{n}_pct = {psr_tr[n]:.4f}",
                  f"f0_err_n{n}_pct = {err:.4f}", f"f0_err_pct = {err:.4f}"]
    print("\n".join(lines))


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m coaxtune.modelbench  (under signoff)", file=sys.stderr)
        return 2
    try:
        bench()
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
