* THE FOUR ABSENT SLICES
* Their gate charge and the top level's 161 fF of wire load the phases (a slice takes about 65 fF on
* preb, 17 fF on rst, 17 fF on evalb and 7 fF on w), and their tail gates load nbias and wbias.
xcw_rst rst 0 cparasitic c=229f
xcw_evalb evalb 0 cparasitic c=231f
xcw_w w 0 cparasitic c=189f
xcw_preb preb 0 cparasitic c=423f
xan1 0 nbias 0 0 sg13_lv_nmos w=8u l=1u ng=8
xan2 0 nbias 0 0 sg13_lv_nmos w=8u l=1u ng=8
xan3 0 nbias 0 0 sg13_lv_nmos w=8u l=1u ng=8
xan4 0 nbias 0 0 sg13_lv_nmos w=8u l=1u ng=8
xan5 0 nbias 0 0 sg13_lv_nmos w=8u l=1u ng=8
xan6 0 nbias 0 0 sg13_lv_nmos w=8u l=1u ng=8
xan7 0 nbias 0 0 sg13_lv_nmos w=8u l=1u ng=8
xan8 0 nbias 0 0 sg13_lv_nmos w=8u l=1u ng=8
xaw1 0 wbias 0 0 sg13_lv_nmos w=1.2u l=0.5u
xaw2 0 wbias 0 0 sg13_lv_nmos w=1.2u l=0.5u
xaw3 0 wbias 0 0 sg13_lv_nmos w=1.2u l=0.5u
xaw4 0 wbias 0 0 sg13_lv_nmos w=1.2u l=0.5u
