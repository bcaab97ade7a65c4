# Model records

The CSV files here are written by model/sweeps.py, which `make model-sweeps` runs, and must not be edited by hand. The design notes (model section) name the run that wrote them and discuss the figures. A point where the model or a transistor run failed is written as "failed" with its reason.
