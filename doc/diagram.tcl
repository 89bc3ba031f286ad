# ============================================================================
# diagram.tcl  Writes doc/channel.png from the channel schematic
# ============================================================================
xschem zoom_full
xschem print png ../doc/channel.png 1400 800
exit
