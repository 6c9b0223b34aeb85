# expect: not a Tcl dict (unbalanced braces or quotes)
kind tap
name bad_unbalanced
stages {1
