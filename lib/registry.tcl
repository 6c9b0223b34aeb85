# registry.tcl -- the block kinds the compiler knows: one line per kind.
# A kind is the folder blocks/<kind>/ (keys, pins, devices, layout, spec,
# benches, model, datasheet sections); see README "Adding a block kind".

namespace eval dr::registry {
    variable kinds [dict create]
}

# kind: registers block kind NAME with a one-line description.
proc dr::registry::kind {name what} {
    variable kinds
    dict set kinds $name $what
}

dr::registry::kind tap   "charge-pump detector tap, N = 1..4 doubler stages"
dr::registry::kind pair  "matched pair of taps for gain extraction (input and output of a stage)"
dr::registry::kind atten "T attenuator pad in rppd (document 003, eqs. 1-2)"
dr::registry::kind harvest "harvesting rectifier, N = 1..4 doubler stages, sized for output power into a stated load"
dr::registry::kind rfsw  "series-shunt thick-gate RF switch (sg13_hv_nmos, 3.3 V control)"
dr::registry::kind loopback "loopback path: RF switch, -9 dB T pad, RF switch (document 003, Figure 12)"
