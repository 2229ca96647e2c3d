# The project's xschemrc: the kit's own, then its TCP listener turned off.
# The kit's sets bespice_listen_port 2022, and xschem opens a server on
# that port at start-up whenever the variable is set and not empty, each
# time it netlists too; the project builds no server.  xschem.tcl sets the
# variable empty when it is unset (set_ne), so no listener is opened.
# Every netlisting (iroprim.blocks.schematic) and picture (make pictures)
# reads this file; tests/test_xschemrc.py holds that no socket is open.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
unset -nocomplain bespice_listen_port
unset -nocomplain xschem_listen_port
