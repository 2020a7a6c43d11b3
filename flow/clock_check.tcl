# Registers that no clock reaches would pass every slack unseen, so the
# bench stops on them. The analog controls and the synchronizer inputs of
# upl and dnl are unconstrained endpoints by design.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
  -loops -generated_clocks > $::env(REPORTS_DIR)/5_check_setup.rpt
