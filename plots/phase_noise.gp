# L(f) at clk_out by source, from the model bench's phase_noise.txt
# call with -e "table='...'; out='...'; label='...'"
if (!exists("label")) label = "phase noise, estimate from simulated sensitivities and device noise (model)"
set terminal pngcairo size 900,600 font ",10"
set output out
set title label noenhanced
set grid
set logscale x
set xrange [1e4:1.25e8]
set format x "10^{%L}"
set xlabel "offset from 8 GHz (Hz)"
set ylabel "L(f) (dBc/Hz)"
set key top right
plot table using 1:5 with lines lw 2 lc rgb "black" title "total", \
     table using 1:2 with lines lc rgb "blue" title "ring", \
     table using 1:3 with lines lc rgb "red" title "pump", \
     table using 1:4 with lines lc rgb "dark-green" title "R1"
