# Master dumped its charge into VCM at wake

**What failed.** The master reset its virtual grounds, bottom plates and idle quad input to VCM, which has about 15 kOhm and 3.6 pF behind it and which the filter shares. When the master woke, the charge on its 10 pF offset capacitors went into VCM, which jumped from 0.32 V to 0.50 V at slow_cold and took microseconds to recover through the bias. VB and the string taps followed, so the first trials saw taps 1.3 to 1.8 mV off, and the filter's output common mode jumped at every recalibration (master_error.py and a transient of its trial, slow_cold, schematic).

**Fix.** Every reset and the idle quad input of the master go to VMID, the ladder's midpoint, a node of a few ohms while the ladder is on. Only the master's CMFB still takes VCM, at a gate. VCM no longer moves at wake (0.000 mV in master_error.py at tt and fast_hot).
