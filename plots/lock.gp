# lock transient at tt: vctrl and the per-cycle phase error of the lock run
# call with -e "wave='...'; table='...'; out='...'; label='...'"
if (!exists("label")) label = "lock run, tt"
set terminal pngcairo size 900,600 font ",10"
set output out
set multiplot layout 2,1 title label
set grid
set xlabel "time (ns)"
set ylabel "vctrl, vc1 (V)"
plot wave using ($1*1e9):5 every 20 with lines title "vctrl", \
     wave using ($1*1e9):6 every 20 with lines title "vc1"
set xlabel "reference cycle"
set ylabel "t(fb) - t(ref) (ps)"
plot table using 1:3 with linespoints pointtype 7 pointsize 0.5 title "phase error", \
     5 with lines dashtype 2 lc rgb "gray" notitle, -5 with lines dashtype 2 lc rgb "gray" notitle
unset multiplot
