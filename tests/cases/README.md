# Measurement test cases

Every file in this folder except this one is generated. `make_cases.py`
writes the measurement cases and `make_decimator_cases.py` the decimator
vectors (`decimator_*.txt`), whose bitstreams come from the real-number model
and whose expected words come from the golden sinc3 model. Each writes its
files again byte for byte, from any folder:
`python3 tests/cases/make_cases.py` and
`python3 tests/cases/make_decimator_cases.py`.
