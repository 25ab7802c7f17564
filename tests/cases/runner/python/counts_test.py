#------------------------------------------------------------------------------
# counts_test.py    Runner fixture with mixed unittest outcomes
#------------------------------------------------------------------------------

import unittest


class Counts(unittest.TestCase):

    def test_sum(self):
        self.assertEqual(2 + 3, 5)

    def test_product(self):
        self.assertEqual(2 * 3, 6)

    def test_wrong_sum(self):
        self.assertEqual(2 + 2, 5)

    def test_error(self):
        raise RuntimeError("error inside a test")

    @unittest.skip("never run")
    def test_skipped(self):
        self.assertEqual(2 + 3, 5)
