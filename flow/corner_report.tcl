# A generated clock's latency mixes the corners of one session (slow window
# edges against fast data), so each corner is timed again on its own.
set corner_sta [file join [file dirname [file normalize [info script]]] corner_sta.tcl]
foreach corner $::env(CORNERS) {
  exec env SEQ_CORNER=$corner $::env(OPENROAD_EXE) -no_init -threads 1 -exit $corner_sta \
    >@ stdout 2>@ stderr
}
