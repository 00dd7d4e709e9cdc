* Fully differential transimpedance amplifier

* The core and the feedback network are separate leaf cells so that a testbench
* can open either loop. tia joins the common-mode sense to the amplifier input.
.subckt tia vdd vss pd pdd outp outn ib vocm
Xcore vdd vss pd pdd outp outn ib vocm cm cm tia_core
Xfb outp outn pd pdd vss tia_feedback
.ends tia
