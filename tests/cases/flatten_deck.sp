* instance of the parent
xtop in out vdd 0 parent
