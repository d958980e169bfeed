# Logic bench: two cases lost their verdict in a merge

The merge that brought offset calibration's repick together with the mission recalibration dropped two lines from `tb/test_cases.py`. `cold_start_ss` lost its closing `check.done()`, so its checks were logged but could never fail the case, and `scan_invalid_cleared` lost its `@case` decorator, so it was never registered and never ran. The bench still reported every case passed, because a case that does not run is not counted and a case that does not assert passes.

Both lines are back. `cold_start_ss` passes with its checks enforced (73.7 s CPU), and `scan_invalid_cleared` runs again and passes (13.0 s CPU). After a merge of the cases file, compare the bench's case count with the number of `@case` and `@long_case` functions, and look for a `Checks` object without a `check.done()`.
