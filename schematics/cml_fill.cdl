* cml_fill -- fill: rails and VB track only, no devices.
* Hand-written. KLayout LVS drops device-less circuits, so this cell is signed off by DRC
* and by the template check of its VCC/VEE/VB shapes (idring/signoff/template.py).
.SUBCKT cml_fill VB VCC VEE
.ENDS
