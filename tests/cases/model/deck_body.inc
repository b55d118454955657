.include "deck_core.spice"
.include "deck_top.spice"
xinner c d zardi_core
