.subckt preamp VDDA VSS ibias vref top out p1e p1eb

* bias
xbias_in ibias ibias VSS VSS sg13_hv_nmos w=2u l=4u $ long l so the 1 ua copy ignores vds
xbias_copy pbias ibias VSS VSS sg13_hv_nmos w=2u l=4u $ 1:1 copy of ibias
xbias_ref pbias pbias VDDA VDDA sg13_hv_pmos w=4u l=2u $ unit for the 12:1 tail
xtail tail pbias VDDA VDDA sg13_hv_pmos w=56u l=2u ng=14 $ fourteen 4 um fingers, 14 ua, for 9 time constants at the fast process with wcs capacitors, extracted

* input pair, bulks on tail
xin_ref mirror vref tail tail sg13_hv_pmos w=160u l=0.7u ng=16 $ wide for gm/id near weak inversion, 11 tau in 400 ns at fast
xin_top out top tail tail sg13_hv_pmos w=160u l=0.7u ng=16 $ matches xin_ref

* mirror load
xload_in mirror mirror VSS VSS sg13_hv_nmos w=8u l=6u $ long l keeps gain over 40 db and gm below the pair
xload_out out mirror VSS VSS sg13_hv_nmos w=8u l=6u $ matches xload_in

* autozero switch
xaz out p1e top VSS sg13_hv_nmos w=0.6u l=0.45u $ near minimum for small charge, 2.7 kohm at slow
xaz_dummy top p1eb top VSS sg13_hv_nmos w=0.3u l=0.9u $ half width for the overlaps, twice l because nearly all channel charge lands on top

.ends preamp
