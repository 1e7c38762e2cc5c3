.subckt hs_srlatch SP SN Q QB VDDA VSSA

* SET SIDE
XPS Q SP VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ sets Q within 60 ps at slow with the demux load
XPQ Q QB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ hold only
XNS Q SP stackq VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ stack of two, twice the single-device width
XNQ stackq QB VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ stack of two

* RESET SIDE
XPR QB SN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ mirror of the set side
XPB QB Q VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ hold only
XNR QB SN stackb VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ stack of two
XNB stackb Q VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ stack of two
.ends
