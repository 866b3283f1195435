# ----------------------------------------------------------------------------
# synth.tcl               Yosys synthesis of dievra_ctrl to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(CTRL_LIBERTY)
set cells   $::env(CTRL_CELLS)
set out     $::env(CTRL_OUT)
set top     dievra_ctrl

# ----------------------------------------------------------------------------
# Allowed cells
# ----------------------------------------------------------------------------

set allowed {}
set handle [open $cells]
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    lappend allowed $line
}
close $handle

# Every other cell of the Liberty file is passed as dont_use, because
# dfflibmap and abc only take a deny list.
set handle [open $liberty]
set text [read $handle]
close $handle

set dont_use {}
foreach {match name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
    if {[lsearch -exact $allowed $name] < 0} {
        lappend dont_use -dont_use $name
    }
}
unset text

foreach name $allowed {
    if {[lsearch -exact $dont_use $name] >= 0} { error "cell $name is not in $liberty" }
}

# ----------------------------------------------------------------------------
# Elaborate and map
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top $top
hierarchy -check -top $top
synth -top $top -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean

# The clock pin is buffered once so the flops switch on a sharp internal
# edge. Fed straight from a 1 ns pin ramp, the counter's Q-to-D paths cleared
# the master latch by only about 0.2 ns on transistors at tt.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A

# Every output gets its own buffer, which also splits outputs that the
# optimiser merged onto one net.
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------

check -assert -noinit
tee -o $out/stat.txt stat -liberty $liberty
write_json $out/$top.json
write_verilog -noattr $out/$top.v
