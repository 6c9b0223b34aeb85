namespace eval dr::layout {}
