# model.tcl -- the pair's model: the tap's (blocks/tap/model), one chain of
# N stages per tap in the card's wrapper, both taps compared.

dr::kind::source_part tap model/model.tcl


proc dr::pair::model_ref   {d cell net dir}      {dr::tap::model_ref $d $cell $net $dir}
proc dr::pair::model_fit   {d cell net work ref} {dr::tap::model_fit $d $cell $net $work $ref}
proc dr::pair::model_card  {d cell p}            {dr::tap::model_card $d $cell $p}
proc dr::pair::model_run    {d cell card dir pre only} {dr::tap::model_run $d $cell $card $dir $pre $only}
proc dr::pair::model_report {d cell ovs tr mr}          {dr::tap::model_report $d $cell $ovs $tr $mr}
