# model: the relock case at ss runs outside the fitted temperatures

The model bench's tempco is now a table at the codes of 2.0 and 4.0 GHz over the corner's temperature and 20 C either side, clipped to the specification's −40 to 125 C, so it covers 105 to 125 C at ss and −40 to −20 C at ff. The ring's frequency at a temperature outside the table raises a model error instead of extrapolating the slope.

The relock cases of the logic run still step the temperature by +20 C and −20 C from the corner's own. At ss (bench model on commit 79531bf) relock_hotter stopped with "145 C is outside the fitted 105 to 125 C", while cold_lock and relock_colder passed, and the bench printed no relock or cold-lock figure because the logic run returns no figures when a case fails. The relock cases now make their 20 C steps inside −40 to 125 C in both directions, at N = 8, 12 and 16: at ss from 105 to 125 C and back, at ff from −40 to −20 C and back, and at tt from 25 to 45 C and to 5 C. The table is not widened, because figures outside the specification's range would stand in for a relock that the chip never makes.
