* lna core with one thick-oxide device more than the device_set item names
.subckt lna_core xp xn gpp gpn odp odn tp vg fop fon vgg vss
xfp tp xp fop vss sg13_hv_nmos w=40u l=0.5u ng=8
xfn tp xn fon vss sg13_hv_nmos w=40u l=0.5u ng=8
xfg tp vg vgg vss sg13_hv_nmos w=40u l=0.5u ng=8
xfq tp vg vss vss sg13_hv_nmos w=4u l=0.5u
xnfp fop vgg vss vss sg13_lv_nmos w=3u l=4u ng=3
xmpp odn gpp tp tp sg13_hv_pmos w=75u l=4u ng=15
xmpn odp gpn tp tp
+ sg13_hv_pmos w=75u l=4u ng=15
.ends lna_core
