# Small kit table for the icsize suite
kit nokit
temp 27
bias -vds 0.9 -wextract 10 -idgds 150e-9
window -low 1e-9 -high 10e-6
lengths {1 2 4 6 8 10}
widths {0.42 1 2 5}

device nfet_01v8 -type n -wmin 0.42
row nfet_01v8 1 -i0 1.2000e-06 -n 1.4000 -gdsid 5.0000e-02 -fiterr 6.0
row nfet_01v8 2 -i0 1.0000e-06 -n 1.4200 -gdsid 3.0000e-02 -fiterr 9.0
row nfet_01v8 4 -i0 1.2000e-06 -n 1.4400 -gdsid 1.2000e-02 -fiterr 5.0
row nfet_01v8 6 -i0 1.6000e-06 -n 1.4800 -gdsid 2.0000e-02 -fiterr 7.5
nofit nfet_01v8 8 {gm/ID peaks at the end of the sweep, so the weak-inversion slope is not in it}
row nfet_01v8 10 -i0 2.0000e-06 -n 1.5000 -gdsid 4.0000e-02 -fiterr 8.0
unusable nfet_01v8 0.42 10 ss {Fatal: Pclm = -0.00432268 is not positive.}
unusable nfet_01v8 0.42 10 ff {Fatal: Pclm = -0.002 is not positive.}

device pfet_01v8 -type p -wmin 0.42
row pfet_01v8 1 -i0 1.0000e-07 -n 1.2000 -gdsid 2.0000e-02 -fiterr 4.0
row pfet_01v8 10 -i0 2.0000e-07 -n 1.3000 -gdsid 1.0000e-02 -fiterr 11.5
