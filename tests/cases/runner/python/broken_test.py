#------------------------------------------------------------------------------
# broken_test.py    Runner fixture that fails to import
#------------------------------------------------------------------------------

import unittest

import missing_module


class Broken(unittest.TestCase):

    def test_sum(self):
        self.assertEqual(2 + 3, 5)
