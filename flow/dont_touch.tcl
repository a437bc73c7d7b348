# Keep the hand-instantiated cells
# Every cell that the RTL instantiates by hand is named u_*. The resizer and the buffer
# removal must leave them as they are, because their sizes and the settling delay's
# chain are the design. Two are left free. finished feeds back into the last arming
# latch, and the tree builder moves that load onto a buffer of its own. ready drives 22
# latch inputs, more than an and2_1 can drive within the slow corner's slew limit once
# routed, so the resizer may size it up.
set free {g_decision[11].u_sel_loop u_ready}
set kept 0
foreach inst [get_cells *] {
  set name [get_full_name $inst]
  if {[regexp {(^|\.)u_[a-z0-9_]+$} $name] && [lsearch -exact $free $name] < 0} {
    set_dont_touch $inst
    incr kept
  }
}
puts "dont_touch: $kept hand-instantiated cells"
if {$kept != 99} {
  error "dont_touch: expected 99 hand-instantiated cells, found $kept"
}
