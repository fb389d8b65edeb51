# Model bench: benches/model.py shadows the model package

## What failed

With the model bench in place, `pytest tests` stopped at collection of tests/test_linear.py, and after a merge of the logic bench also at tests/test_events.py, with "cannot import name 'linear' from partially initialized module 'model'".

## Cause

Some tests put benches/ at the head of sys.path to import a post-processing script by its bare name. A later `from model import ...` then found benches/model.py before the model package, and the bench in turn tried to import the package that it was standing in for.

## Fix

When benches/model.py is imported under the bare name model, it puts the project root first on sys.path and hands the importer the model package in its place. tests/test_model_bench.py checks this with benches/ first on sys.path. The model tests also put the root first before their own imports. You should still not import a bench script by its bare name from benches/, because another script could shadow a package the same way.
