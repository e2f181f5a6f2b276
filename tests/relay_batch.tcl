# Batch run with progress, for the deck tests
source [file join [file dirname [file normalize [info script]]] .. scripts deck.tcl]
lassign $argv deck log
deck::run_batch $deck $log unit
