# Power of routed pw_corr at typical
read_liberty $::env(PW_TYP_LIB)
read_db $::env(PW_RESULTS)/6_final.odb
read_sdc $::env(PW_SDC)
read_spef $::env(PW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope pw_corr_tb/dut $::env(PW_VCD)
report_activity_annotation > $::env(PW_REPORTS)/annotation.rpt
report_power -digits 6 > $::env(PW_REPORTS)/power.rpt
