nisqal
======

nisqal sizes continuous-time quadrature delta-sigma modulators on SKY130 1.8 V devices and is proved
on one block, ``qdsm``. These pages describe the cells built so far, the behavioural loop and its
spectrum figures, the cost of simulating them and the review of the plan.

.. toctree::
   :maxdepth: 1

   ota1
   dac1
   loop
   extraction
   simulation_budget
   design_review
