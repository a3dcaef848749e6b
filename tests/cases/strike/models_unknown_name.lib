* a sidewall expression that names a parameter the reader does not know
.model doutcaparea_mod d tnom=27 level=1
+cj=60e-18
+cjsw='(90+30*nokit)*1e-18'
