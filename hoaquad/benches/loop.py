# ----------------------------------------------------------------------
# loop.py  Amplifier loop bench: loop gains, then the step and switched runs
# ----------------------------------------------------------------------

# Two decks share the fixtures. A transient evaluates every device of its
# deck, so the eighteen static AC fixtures stay out of the transient deck,
# which holds only the step fixture and the clocked one.

from hoaquad.benches.run import command, measures, report, simulate

FIXTURES = "benches/ota_loop_fixtures.sp"

# Figures echoed by each deck, every one required
AC_FIGURES   = ("pm_deg", "pm2_deg", "cm_pm_deg", "ugf1_mhz", "gain_db",
                "ls_op_mv", "iq_op_ua", "swing1_mv", "out_headroom_mv")
TRAN_FIGURES = ("settle2_ns", "ls_tran_mv", "iq_out_ua", "idd_ua")


def main():
    # The AC deck's operating point holds eighteen amplifiers. With KLU its
    # gmin and source stepping all failed at ss 1.98 V -40 C (crossed
    # corners), and with the default solver it converges, so it keeps that.
    _, _, ac = simulate("loop_ac", "hoaquad amplifier loops, AC", (FIXTURES, "benches/ota_loop.sp"), "", klu=False)
    _, _, tran = simulate("loop_tran", "hoaquad amplifier loops, transient", (FIXTURES, "benches/ota_loop_tran.sp"), "")
    report(measures(ac, AC_FIGURES) | measures(tran, TRAN_FIGURES))


if __name__ == "__main__":
    command("ota_loop", main)
