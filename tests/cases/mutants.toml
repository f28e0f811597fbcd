# Deliberate bugs for testing the tests. They are never applied to the product:
# tests/test_mutants.py and tools/mutants.py apply each one to a copy of src only.
#
# Each entry survived the unit tests in a random draw of single-operator mutants.
# The text old must occur exactly once on the given line. The files in tests must
# fail with the mutant in place, and an entry with no test named fails.

# latch release
[[mutant]]
file = "src/oxsyncsheet/measure/release.py"
line = 114
old = "max("
new = "min("
what = "the larger of the two release directions' tau is reported"
tests = ["tests/test_release.py"]

[[mutant]]
file = "src/oxsyncsheet/measure/release.py"
line = 95
old = "- offset"
new = "+ offset"
what = "the equilibrium offset is taken off the node difference"
tests = ["tests/test_release.py"]

[[mutant]]
file = "src/oxsyncsheet/measure/release.py"
line = 57
old = "(low + high) / 2"
new = "(low - high) / 2"
what = "the equilibrium offset is the middle of the last bracket"
tests = ["tests/test_release.py"]

[[mutant]]
file = "src/oxsyncsheet/measure/release.py"
line = 41
old = "hold(bench, latch, True, 1e-9)"
new = "hold(bench, latch, False, 1e-9)"
what = "the DC search holds the switch closed"
tests = ["tests/test_release.py"]

[[mutant]]
file = "src/oxsyncsheet/measure/release.py"
line = 69
old = "inside.sum() < 5"
new = "inside.sum() <= 5"
what = "five samples in the fit range are enough for the slope"
tests = ["tests/test_release.py"]

# metastability sweep
[[mutant]]
file = "src/oxsyncsheet/measure/metastability.py"
line = 94
old = "after[-1]"
new = "after[0]"
what = "Q's time is its last 50% crossing after the event"
tests = ["tests/test_sweep.py"]

[[mutant]]
file = "src/oxsyncsheet/measure/metastability.py"
line = 351
old = "boundary + width"
new = "boundary - width"
what = "the convergence bracket spans both sides of the boundary"
tests = ["tests/test_sweep.py"]

[[mutant]]
file = "src/oxsyncsheet/measure/metastability.py"
line = 376
old = 'full["master"] - reference["time"]'
new = 'full["master"] + reference["time"]'
what = "the convergence check compares Textra, the master time less the reference time"
tests = ["tests/test_sweep.py"]

# fit
[[mutant]]
file = "src/oxsyncsheet/fit.py"
line = 182
old = "log_tdc[-1] + DEEP_SPAN"
new = "log_tdc[0] + DEEP_SPAN"
what = "the deepest decade is counted up from the smallest Tdc"
tests = ["tests/test_fit.py"]

[[mutant]]
file = "src/oxsyncsheet/fit.py"
line = 192
old = "> SLOPE_TOLERANCE"
new = ">= SLOPE_TOLERANCE"
what = "a local slope exactly at the tolerance stays in the regime"
tests = ["tests/test_fit.py"]

[[mutant]]
file = "src/oxsyncsheet/fit.py"
line = 178
old = "np.log(tdc)"
new = "np.log10(tdc)"
what = "the deepest decade is one decade of Tdc, measured in natural log"
tests = ["tests/test_fit.py"]

[[mutant]]
file = "src/oxsyncsheet/fit.py"
line = 242
old = "> math.log(HAND_TW_FACTOR)"
new = ">= math.log(HAND_TW_FACTOR)"
what = "Tw by hand exactly at the factor of the fitted Tw is accepted"
tests = ["tests/test_fit.py::test_hand_tw_factor_is_inclusive"]

[[mutant]]
file = "src/oxsyncsheet/fit.py"
line = 228
old = "ratios[worst] > 1"
new = "ratios[worst] >= 1"
what = "a held-out error exactly at its allowance is accepted"
tests = ["tests/test_fit.py::test_holdout_ratio_is_inclusive"]

[[mutant]]
file = "src/oxsyncsheet/fit.py"
line = 218
old = "tau <= 0"
new = "tau < 0"
what = "tau by hand of exactly zero is refused"
tests = ["tests/test_fit.py::test_hand_tau_at_or_below_zero_is_refused"]

[[mutant]]
file = "src/oxsyncsheet/fit.py"
line = 183
old = "len(deep) < 2"
new = "len(deep) <= 2"
what = "a deepest decade of exactly three points is enough"
tests = ["tests/test_fit.py::test_deepest_decade_needs_three_points"]

# setup and hold
[[mutant]]
file = "src/oxsyncsheet/measure/constraints.py"
line = 57
old = "- timeline.event"
new = "+ timeline.event"
what = "the nominal delay is counted from the clock event"
tests = ["tests/test_constraints.py"]

[[mutant]]
file = "src/oxsyncsheet/measure/constraints.py"
line = 122
old = "+ 0.3e-9"
new = "- 0.3e-9"
what = "the window is twice the slower nominal delay plus 0.3 ns"
tests = ["tests/test_constraints.py"]

# replay
[[mutant]]
file = "src/oxsyncsheet/replay.py"
line = 47
old = 'stored["tco"] + metastability.WINDOW_TAUS'
new = 'stored["tco"] - metastability.WINDOW_TAUS'
what = "the replay window ends 30 tau after the stored tco"
tests = ["tests/test_replay.py"]

[[mutant]]
file = "src/oxsyncsheet/replay.py"
line = 52
old = "boundary + CONFIRM"
new = "boundary - CONFIRM"
what = "the stored boundary is confirmed by a loss just after it"
tests = ["tests/test_replay.py"]

# Liberty writer
[[mutant]]
file = "src/oxsyncsheet/write/liberty.py"
line = 79
old = "positive=True"
new = "positive=False"
what = "every point of a table index must be above zero"
tests = ["tests/test_liberty.py::test_index_at_or_below_zero_raises"]
