# model.tcl -- the pair's model: the tap's (blocks/tap/model), one chain of
# N stages per tap in the card's wrapper, both taps compared.

dr::kind::source_part tap model/model.tcl


proc dr::pair::model_ref   {d bdir} {dr::tap::model_ref $d $bdir}
proc dr::pair::model_fit   {d bdir} {dr::tap::model_fit $d $bdir}
proc dr::pair::model_check {d bdir card out ovs only} {dr::tap::model_check $d $bdir $card $out $ovs $only}
