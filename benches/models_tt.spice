* The kit's models at the typical corner, for running a bench by hand. The sign-off tool drops these
* lines and loads each corner's own models.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
