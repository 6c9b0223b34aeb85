# datasheet.tcl -- the pair's datasheet sections: the tap's, read for tap a
# in the pair; the mismatch section is the laid-out pair's own.

dr::kind::source_part tap datasheet.tcl

proc dr::pair::datasheet_sections {d dir} {return [dr::tap::datasheet_sections $d $dir]}
proc dr::pair::plots {d dir} {return [dr::tap::plots $d $dir]}
