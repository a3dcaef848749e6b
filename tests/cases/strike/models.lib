* junction capacitance cards in the form of the kit's diodes.lib
.model doutcaparea_mod d tnom=27 level=1
+is=1e-25
+cj=60e-18
+mj=0.25
+vj=0.08
+cjsw='(90+30*xds)*1e-18'
+mjsw='0.5-0.1*sqrt(xds)'
+php='0.15+xds**2'
+bv=200

.model doutcapcorner_mod d tnom=27 level=1
+cjsw=400e-18
+mjsw=1.0
+php=0.4
