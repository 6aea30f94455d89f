* rhorail top level

.subckt rhorail RFP RFN VRECT VOUT VREF LIGHT PGOOD VSS

xrect RFP RFN VRECT VSS rect

* storage: 1 nF in one plate here, drawn later as 30 um units
xstore VRECT VSS cap_cmim w=816.5u l=816.5u

xbias VRECT VSS IB_EA IB_PG BOK ibias
xpgood VRECT VSS VREF IB_PG BOK EN pgood

* loop closed here only
xldo VRECT VSS VOUT FB FB VREF IB_EA EN LIGHT PGOOD ldo

* estimated wire loads between blocks
xwire_pgood PGOOD VSS cap_cmim w=3.6u l=3.6u
xwire_en EN VSS cap_cmim w=3.6u l=3.6u
xwire_ibea IB_EA VSS cap_cmim w=3.6u l=3.6u
xwire_ibpg IB_PG VSS cap_cmim w=3.6u l=3.6u

.ends rhorail
