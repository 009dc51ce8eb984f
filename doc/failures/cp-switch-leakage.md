# Low-Vt pump switches leak into vctrl at ss

The first transient at ss showed vctrl rising by 1.2 mV/ns between pump pulses, an equivalent offset of about 12 ps. The super-low-Vt source switches leaked about 0.3 uA at 125 C, and the off-state current sources passed that leakage on to vctrl. The switches and the preset switch were changed to regular-Vt devices, which brings the off-state current into vctrl to 11.6 nA at ss (0.13 nA at tt).
