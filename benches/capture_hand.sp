* Orgat capture bench, hand run with the netlisted cells
* ============================================================================
* capture_hand.sp        Hand-run wrapper for the capture bench
* ============================================================================

* Run from a folder holding the kit .spiceinit, with PDK=ihp-sg13g2 and ROOT
* set to the project root.
.param vdd = 1.2
.temp 25
.include $ROOT/build/cells/all.spice
.include $ROOT/benches/capture.sp
