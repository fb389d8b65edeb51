# Model bench: benches/model.py shadows the model package

## What failed

With the model bench in place, `pytest tests` stopped at collection of tests/test_linear.py with "cannot import name 'linear' from partially initialized module 'model'".

## Cause

Some tests put benches/ at the head of sys.path to import a post-processing script by its bare name. A later `from model import linear` then found benches/model.py before the model package.

## Fix

The model bench inserts the project root ahead of its own folder before it imports the package, and every model test does the same before its first project import. You should not import a bench script by its bare name from benches/, because any of them can shadow a package of the same name.
