# Test cases

Inputs that the project's tests read, all written for this project.

| Files | Origin |
|---|---|
| `logic_*.txt` | written by `logic_cases.py` (`python3 tests/cases/logic_cases.py`); `test_logic_bench.py` checks that they still match it |
| `flow_*.rpt`, `flow_report.log`, `flow_metrics.json` | excerpts of our own OpenROAD flow runs of the calibration logic, cut to the sections that `flow/run.py` reads; `flow_route_dirty.rpt` is typed by hand |
| `kitrules_*.json` | typed by hand, shapes with known spacings for `tools/kitrules.py` |
| `area_cells.spice`, `model_capacitors*.spice` | typed by hand, netlists with known answers |
