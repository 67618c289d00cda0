# pytest finds the model module beside its tests
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
