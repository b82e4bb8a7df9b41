# plot_noise.gp -- doc/ds_noise.png: the input-referred noise density from .noise at tt, both ranges.
# usage: gnuplot -e "dir='build/datasheet'; out='doc'; run='C'" scripts/plot_noise.gp
# Reads dir/noise_R_tt.dat and dir/labels.gp (written by scripts/datasheet.tcl plotdata).
load dir.'/labels.gp'
set terminal pngcairo size 640,400 font 'sans,9' noenhanced
set output out.'/ds_noise.png'
set title sprintf("Input-referred noise density from .noise (an estimate), tt, schematic (run %s): pin density / |H(f)|\nintegrated at the pin over 1 MHz to 10 GHz, over |H(20 MHz)|: %.2f mA/ns rms (wide), %.2f mA/ns rms (fine)", run, nz_wide, nz_fine)
set xlabel 'frequency (MHz)'
set ylabel 'input-referred density ((uA/ns)/sqrt(Hz))'
set logscale xy
set xrange [1:10000]
set grid xtics ytics mxtics
set key top right
plot dir.'/noise_wide_tt.dat' using 1:($3*1000) with lines lw 1.5 title 'wide range', \
     dir.'/noise_fine_tt.dat' using 1:($3*1000) with lines lw 1.5 title 'fine range'
