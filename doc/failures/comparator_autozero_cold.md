# Comparator auto-zero did not settle at slow_cold

The 0.2 pF offset storage capacitors against about 2 Mohm of cold rhigh load left about 0.45 mV of error after a 10 mV offset change within the 2 us auto-zero phase.

The storage capacitors are now 0.12 pF, which leaves 0.04 mV.
