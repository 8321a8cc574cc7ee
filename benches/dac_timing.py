import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import blocks, ngspice, parameters  # noqa: E402

context = ngspice.Context(os.environ["SIGNOFF_DIR"])
code, sweep = blocks.nearest_code_search(context)
first, second = blocks.excess_delays(context.folder, code, sweep)
loop = blocks.loop_excess_ns(first, second)

# the summing node of the dac deck is fed from a fixed source in place of x2 and drives no comparator, so the lag
# is taken from the summer's own deck, where x2 drives R_a into the real comparator and its wires
lag = 1e9 * parameters.summer_runs(context, "summer_lag")["summer_tau_s"]

body = f".param code={code}\n.include {ngspice.ROOT / 'benches' / 'dac_timing.spice'}\n"
log = ngspice.run(context.deck(f"dac_timing at {context.corner}", body, ("moret_front.spice",)), context.folder, "dac_timing")
found = ngspice.values(log)
if found.get("dout_rise_edges") != 2:
    raise ngspice.SimulationError("dout did not rise on two of the four edges, so its delays are not one of each")

print(f"code = {code}")
for name in ("settle_ns", "t_cq_ns", "t_dac_ns", "d_ns", "edge_mismatch_ps", "toggles", "main_p_high", "main_p_low",
             "main_n_high", "main_n_low", "droop_p_mv", "droop_n_mv", "ref_glitch_mv", "clk_dout_rise_ns", "clk_dout_fall_ns"):
    print(f"{name} = {found[name]:.6g}")
print(f"excess1_ns = {first:.4f}")
print(f"excess2_ns = {second:.4f}")
print(f"excess_ns = {loop:.4f}")
print(f"summer_lag_ns = {lag:.4f}")
error = blocks.loop_delay_error_ns(found["d_ns"], found["t_cq_ns"], found["t_dac_ns"], loop, lag)
print(f"delay_error_ns = {error:.4f}")
print(f"cpu_s = {ngspice.children_cpu_s():.1f}")
