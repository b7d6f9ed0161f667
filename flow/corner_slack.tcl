# One corner's timing of a stage of the logic (flow/run.py): Liberty $AKITAP_LIBS, the stage's database and SDC,
# its SPEF, or with none the global route's estimate on the kit's layer RC ($AKITAP_RC).
foreach lib $::env(AKITAP_LIBS) { read_liberty $lib }
read_db $::env(AKITAP_ODB)
read_sdc $::env(AKITAP_STAGE_SDC)
if {$::env(AKITAP_SPEF) != ""} {
  read_spef $::env(AKITAP_SPEF)
} else {
  source $::env(AKITAP_RC)
  estimate_parasitics -global_routing
}
set_propagated_clock [all_clocks]
report_worst_slack -$::env(AKITAP_DELAY) -digits 3
report_checks -path_delay $::env(AKITAP_DELAY) -group_path_count 3 -format full_clock_expanded
