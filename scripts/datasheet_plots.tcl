# ============================================================================
# datasheet_plots.tcl  datasheet plots from a sign-off run
# ============================================================================
# usage: tclsh scripts/datasheet_plots.tcl ?RUN? ?FOLDER?
#
# RUN is a sign-off run folder (default build/signoff/lobrf), and FOLDER
# takes noise_transfer.png, read_wake.png and model_access.png (default doc).

set root [file dirname [file dirname [file normalize [info script]]]]
set run  [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff lobrf]}]
set doc  [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc]}]
set work [file join $root build plots_work]
set corners {tt ss ff sf fs}
if {$argc > 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl ?RUN? ?FOLDER?"
    exit 1
}
file mkdir $work $doc

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "missing or empty: $path"
    }
    return $path
}

proc gnuplot {name script} {
    global work
    set file [file join $work $name.gp]
    set channel [open $file w]
    puts $channel $script
    close $channel
    exec gnuplot $file
}

# One figure per corner from the model bench's printed lines.
proc model_figure {run corner name} {
    set channel [open [need [file join $run spec model $corner command.log]]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name at $corner"
    }
    return $value
}

set style {set terminal pngcairo size 640,400 font "sans,10"
set grid
set key top right}

# ---------------------------------------------------------------- noise transfer
set noise [need [file join $run spec noise ff noise_up.dat]]
gnuplot noise_transfer "$style
set output '[file join $doc noise_transfer.png]'
set key bottom right
set title 'NAND output against all 32 read selects, precharged bitlines, ff, 1.98 V, 100 C'
set xlabel 'read select (V)'
set ylabel 'NAND output (V)'
plot '$noise' using 1:2 with lines lw 2 title 'extracted column, schematic merge'"

# ---------------------------------------------------------------- read and wake
set wave [need [file join $run spec model tt model_ref.dat]]
gnuplot read_wake "set terminal pngcairo size 640,520 font 'sans,10'
set output '[file join $doc read_wake.png]'
set multiplot layout 3,1 title 'Wake and reads at tt, 1.80 V, 25 C (model reference run)'
set grid
set key outside right
set ylabel 'V'
set xrange \[15:72\]
set format x ''
plot '$wave' using (\$1*1e9):2 with lines title 'clk', '' using (\$3*1e9):4 with lines title 'sleep'
plot '$wave' using (\$1*1e9):8 with lines title 'VDDP', '' using (\$1*1e9):6 with lines title 'ready'
set format x '%g'
set xlabel 'time (ns)'
plot '$wave' using (\$1*1e9):10 with lines title 'dout0', '' using (\$1*1e9):12 with lines title 'dout1'
unset multiplot"

# ---------------------------------------------------------------- model against transistors
set table [file join $work model_access.dat]
set channel [open $table w]
puts $channel "# corner model_ns transistors_ns"
set index 0
foreach corner $corners {
    puts $channel "$index $corner [model_figure $run $corner model_access_ns] [model_figure $run $corner ref_access_ns]"
    incr index
}
close $channel
gnuplot model_access "$style
set output '[file join $doc model_access.png]'
set title 'Read access, model against the whole macro with the extracted column'
set ylabel 'access (ns)'
set yrange \[0:*\]
set xrange \[-0.5:4.5\]
set boxwidth 0.35
set style fill solid 0.6
plot '$table' using (\$1-0.18):3:xtic(2) with boxes title 'model', '' using (\$1+0.18):4 with boxes title 'transistors'"

puts "plots written from $run"
