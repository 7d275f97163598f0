# The nfet_01v8 rows of small.tcl in reverse order, with the device line last
widths {5 2 1 0.42}
lengths {10 8 6 4 2 1}
row nfet_01v8 10 -i0 2.0000e-06 -n 1.5000 -gdsid 4.0000e-02 -fiterr 8.0
nofit nfet_01v8 8 {gm/ID peaks at the end of the sweep, so the weak-inversion slope is not in it}
row nfet_01v8 6 -i0 1.6000e-06 -n 1.4800 -gdsid 2.0000e-02 -fiterr 7.5
row nfet_01v8 4 -i0 1.2000e-06 -n 1.4400 -gdsid 1.2000e-02 -fiterr 5.0
row nfet_01v8 2 -i0 1.0000e-06 -n 1.4200 -gdsid 3.0000e-02 -fiterr 9.0
row nfet_01v8 1 -i0 1.2000e-06 -n 1.4000 -gdsid 5.0000e-02 -fiterr 6.0
device nfet_01v8 -type n -wmin 0.42
bias -vds 0.9 -wextract 10 -idgds 150e-9
window -low 1e-9 -high 10e-6
temp 27
kit nokit
