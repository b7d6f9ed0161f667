# Before the final report: its timing reports back on (flow/run.py reads them).
set ::env(SKIP_REPORT_METRICS) 0
