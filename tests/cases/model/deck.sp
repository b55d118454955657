ZARDI model test deck
.include "deck_body.inc"
xouter a b zardi_top
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zardi_sar"]
.end
