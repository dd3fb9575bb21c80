# ring frequency against vctrl at tt, ss and ff, both temperature ends, from doc/tuning.py's tables
# call with -e "folder='...'; out='...'; label='...'"
if (!exists("label")) label = "ring tuning curves (schematic, ring bench)"
load folder."/bands.gp"
set terminal pngcairo size 1500,560 font ",10"
set output out
set multiplot layout 1,3 title label noenhanced
set grid
set xrange [0.19:0.46]
set yrange [0:16]
set xlabel "vctrl (V)"
set ylabel "frequency (GHz)"
set key outside below horizontal maxrows 2 font ",9" samplen 2
colors = "#9400d3 #009e73 #56b4e9 #e69f00 #c8b400 #0072b2 #e51e10 #000000"

corners = "tt ss ff"
supplies = "0.70 0.665 0.735"
passives = "1.0 1.2 0.8"
do for [c = 1:3] {
    corner = word(corners, c)
    hot = sprintf("%s/tuning_%s_125.txt", folder, corner)
    cold = sprintf("%s/tuning_%s_-40.txt", folder, corner)
    stats hot nooutput
    hot_blocks = STATS_blocks
    stats cold nooutput
    cold_blocks = STATS_blocks
    set title sprintf("%s, %s V, R and C x %s (solid 125 C, dashed -40 C)", corner, word(supplies, c), word(passives, c))
    plot 4 with lines lc rgb "gray40" lw 2 notitle, 8 with lines lc rgb "gray40" lw 2 notitle, \
         for [i = 0:spread - 1] hot index i using 1:2 with linespoints pt 7 ps 0.5 lc rgb word(colors, i + 1) title sprintf("band %s", word(labels, i + 1)), \
         for [i = 0:spread - 1] cold index i using 1:2 with linespoints pt 7 ps 0.5 lc rgb word(colors, i + 1) dt 2 notitle, \
         for [i = spread:hot_blocks - 1] hot index i using 1:2 with lines lc rgb "gray50" lw 1 title (i == spread ? "swept bands" : ""), \
         for [i = spread:cold_blocks - 1] cold index i using 1:2 with lines lc rgb "gray50" lw 1 dt 2 notitle
}
unset multiplot
