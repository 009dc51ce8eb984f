# Charge pump source switches drop too much

With a 4-fin NMOS and an 8-fin PMOS source switch the pump gave 49 uA instead of 100 uA at tt. The NMOS switch dropped 68 mV, because a fully driven fin of this kit conducts like about 5 kOhm, and the drop degenerates the source. The switches were enlarged (16 fins UP, 8 fins DN) and the DN source was widened to 20 fins, so the current is 100 to 104 uA at tt over the lock window with the switch drop included.
