# the ringless mirror inside mirror_nfet_01v8_w2_l1_r11_ABBA_guard, whose ring it takes
group A 2
group B 2
dummies 1
