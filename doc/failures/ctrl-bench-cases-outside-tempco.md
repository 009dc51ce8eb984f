# Logic cases that ran the ring outside its fitted temperatures

Once the model's tempco became a table over the corner's relock temperatures, the logic bench failed four of its 50 cases on the parameter files fitted on commit 0d14263 (`signoff sim signoff/mdll.toml logic`). Each stopped on the model's error for a temperature outside the table. The standby cases at ss and ff stepped 20 C past the specification's range, to 145 C and −60 C. The band tracking case ramps the tt ring from −40 to 125 C, and the case that wakes past the DAC's end locks the ff ring at 60 C, both far outside the 5 to 45 C and −40 to −20 C that those corners fit.

The standby cases now start from the temperature that keeps the 20 C step inside −40 to 125 C, so ss locks at 105 C and wakes at 125 C, and ff locks at −20 C and wakes at −40 C, as the model bench's relock cases do. The two cases that cross the range are about the logic's band steps and its clamp, not about the ring's tempco, so they run the ring on the table's single fitted slope, as every case did before the table. The bench then passed all 50 cases.
