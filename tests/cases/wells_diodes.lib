* Well junction with round numbers, for tests/test_wells.py. The layout of the kit's ddnwpsub is kept.
.subckt ddnwpsub NWell bn
.params
+l=3u
+w=3u
+xd=0
+mf=1
+scaling=1e-6
+xds=xd/scaling

douter bn NWell dsub_mod area=mf*abus pj=0
doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10 pj=mf*4.0
doutcaparea bn NWell doutcaparea_mod area=mf*abus pj=mf*pbs

.model dsub_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=4.052e-18

.model doutcapcorner_mod d tnom=27 level=1 tlevc=0 tlev=2
+jsw=1e-25
+cjsw='(200-50*xds)*1e-18'
+mjsw='0.5+xds'
+php='1.0'

.model doutcaparea_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1e-25
+cj=100e-18
+mj=0.5
+vj=1.0
+cjsw='(400-320.9*xds+1*xds*xds)*1e-18'
+mjsw='0.5-0.1*sqrt(xds)'
+php='1.0+ln(1+xds)'

.ends ddnwpsub
