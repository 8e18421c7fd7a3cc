import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import compare  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_model_table_of_a_tt_run():
    table = compare.parse_model_table(read("model_table_tt.log"))
    assert sorted(table) == list(range(32))
    assert table[16]["pout_dbm"] == pytest.approx(0.2291)
    assert table[16]["above"] == 1
    assert table[15]["above"] == 0


def test_garbled_model_table_fails():
    with pytest.raises(compare.CompareError, match="not a number"):
        compare.parse_model_table(read("model_table_garbled.log"))


def test_model_table_missing_a_code_fails():
    with pytest.raises(compare.CompareError, match=r"lacks codes \[31\]"):
        compare.parse_model_table(read("model_table_short.log"))


def test_model_table_with_a_code_twice_fails():
    text = read("model_table_tt.log")
    line = next(line for line in text.splitlines() if "code=5 " in line)
    with pytest.raises(compare.CompareError, match="twice"):
        compare.parse_model_table(text + line + "\n")


def test_agreement_known_answer():
    model = {10: -2.0, 16: 0.3, 20: 1.5, 31: 2.0}
    transistor = {10: -2.1, 16: 0.25, 20: 1.2, 31: 2.6}
    worst, code, compared = compare.agreement(model, transistor)
    assert worst == pytest.approx(0.6)
    assert code == 31
    assert compared == [10, 16, 20, 31]


@pytest.mark.parametrize("model_above", [True, False])
def test_agreement_picks_the_worst_in_either_order_and_sign(model_above):
    sign = 1 if model_above else -1
    transistor = {8: -3.0, 9: -2.5}
    first = {8: -3.0 + sign * 0.4, 9: -2.5 + sign * 0.1}
    second = {8: -3.0 + sign * 0.1, 9: -2.5 + sign * 0.4}
    assert compare.agreement(first, transistor)[:2] == (pytest.approx(0.4), 8)
    assert compare.agreement(second, transistor)[:2] == (pytest.approx(0.4), 9)


def test_agreement_leaves_out_codes_beyond_six_db():
    model = {1: -12.0, 4: -5.0, 31: 7.5}
    transistor = {1: -10.0, 4: -5.9, 31: 6.1}
    worst, code, compared = compare.agreement(model, transistor)
    assert compared == [4]
    assert worst == pytest.approx(0.9)


def test_agreement_without_a_code_in_range_fails():
    with pytest.raises(compare.CompareError, match="no transistor code"):
        compare.agreement({3: -8.0}, {3: -8.0})


def test_agreement_with_a_model_code_missing_fails():
    with pytest.raises(compare.CompareError, match="no output power at code 9"):
        compare.agreement({8: -3.0}, {8: -3.1, 9: -2.5})

