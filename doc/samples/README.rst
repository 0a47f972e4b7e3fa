Liberty sample
==============

sky130_fd_io__top_gpiov2__vccd_1.62_vddio_2.97_temp_-40.lib is the specification's example
corner, written from the committed model by

::

   upvt predict --corner vccd=1.62,vddio=2.97,temp=-40 --out doc/samples/

It is generated, and is kept here only so that a reader can see the written library without
running anything. Its first line names the model and the model's value digest.
