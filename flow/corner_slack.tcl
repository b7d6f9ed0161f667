# One corner's timing of the routed logic (flow/run.py): Liberty $AKITAP_LIBS, the final database, SDC and SPEF.
foreach lib $::env(AKITAP_LIBS) { read_liberty $lib }
set results $::env(AKITAP_RESULTS)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_worst_slack -$::env(AKITAP_DELAY) -digits 3
report_checks -path_delay $::env(AKITAP_DELAY) -group_path_count 3 -format full_clock_expanded
