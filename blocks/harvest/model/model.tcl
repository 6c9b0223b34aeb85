# model.tcl -- the harvester's model hooks: the tap's stage model
# (blocks/tap/model/daisy_tap.va, one doubler stage chained N times by the
# card's wrapper), its fit and its sampled points (tied-body point set:
# 0.3..1 V at -40/27/85 C, 1 and 6 GHz, held-out 0 and 55 C) are reused
# whole: the harvester is the tap's circuit with its own sizes.

dr::kind::source_part tap model/model.tcl

foreach dr_h_hook {model_ref model_fit model_card model_run model_report} {
    proc dr::harvest::$dr_h_hook {args} "return \[dr::tap::$dr_h_hook {*}\$args\]"
}
unset dr_h_hook
